* jetcml buf transfer bench: DC transfer of one cml_buf
* ==============================================================================
* buf_transfer.sp    cml_buf differential DC transfer
* ==============================================================================

* supplies and bias
vdd     vdd     0       {vdd}
iref    vdd     vbn     200u
xmref   vbn     vbn     0       0       sg13_lv_nmos w=51u l=0.3u ng=34
vbp     vbp     0       {vdd - 0.5}

* inputs at common mode, half of vid on each side
vcm     cm      0       {vdd - 0.15}
vid     vid     0       0
ea      a       cm      vid     0       0.5
ean     a_n     cm      vid     0       -0.5

* device under test, unloaded
xdut    a       a_n     y       y_n     vbn     vbp     vdd     0       cml_buf

.control
set noaskquit
set wr_singlescale
dc vid -0.3 0.3 5m
let vod = v(y) - v(y_n)
wrdata transfer.txt vod
.endc

.end
