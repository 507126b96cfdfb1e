* jetcml bias start-up bench: cml_bias from the zero-current state of its core
* ==============================================================================
* bias_zero.sp    start-up of cml_bias with VDD up and the core off
* ==============================================================================

* supply through the package, up from the start
vsrc    vs      0       {vdd}
rpkg    vs      vp      0.5
lpkg    vp      vdd     1n

* cell and one unit tail with its drain held at the Vds of a cell's tail
xdut    vbn     vbp     vdd     0       cml_bias
vtail   td      0       0.3
xmtail  td      vbn     0       0       sg13_lv_nmos w=51u l=0.3u ng=34

* The core's zero-current state: every core gate at its rail with VDD up. The
* initial op holds these nodes and solves the rest of the cell around them.
.ic v(xdut.pg) = {vdd} v(xdut.pd) = {vdd}
+   v(xdut.ng) = 0 v(xdut.nb) = 0 v(xdut.ns) = 0 v(xdut.y) = 0 v(xdut.vc) = 0
+   v(xdut.y5) = 0 v(vbn) = 0

.control
set noaskquit
set wr_singlescale
set wr_vecnames

tran 0.1n 400n 0 0.1n
let itail = -i(vtail) * 1e6
wrdata zero.txt itail
.endc

.end
