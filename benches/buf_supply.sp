* jetcml buf supply bench: cml_buf supply current under PRBS7 data
* ==============================================================================
* buf_supply.sp    cml_buf supply current under PRBS7 data
* ==============================================================================

.include prbs7.inc

* supplies and bias
vdd     vdd     0       {vdd}
vdut    vdut    0       {vdd}
iref    vdd     vbn     200u
xmref   vbn     vbn     0       0       sg13_lv_nmos w=51u l=0.3u ng=34
vbp     vbp     0       {vdd - 0.5}

* PRBS7 data at CML levels, vdd - 0.3 to vdd
xprbs   bit     prbs7
vlow    low     0       {vdd - 0.3}
vhigh   high    0       {vdd}
esp     sp      low     bit     0       0.3
esn     sn      high    bit     0       -0.3

* driver, device under test and load
xdrv    sp      sn      a       a_n     vbn     vbp     vdd     0       cml_buf
xdut    a       a_n     y       y_n     vbn     vbp     vdut    0       cml_buf
xload   y       y_n     z       z_n     vbn     vbp     vdd     0       cml_buf
cy      y       0       2f
cyn     y_n     0       2f

* record: two pattern periods after the chain has settled
.csparam maxstep = 5p
.csparam settle  = 5n
.csparam record  = 127n

.control
set noaskquit
set wr_singlescale
set wr_vecnames
let stop = settle + record
set stop = "$&stop"
set step = "$&maxstep"
tran $step $stop 0 $step
let idd = -i(vdut)
wrdata supply.txt idd
echo "window_from_s = $&settle"
echo "window_to_s = $&stop"
.endc

.end
