* jetcml bias bench: cml_bias alone on a packaged VDD, a unit tail on VBN
* ==============================================================================
* bias.sp    unit tail current, line, start-up, settling and replica swing
* ==============================================================================

* supply through the package, ramped up in 100 ns from 0 V
.param tstep  = 400n
.param dstep  = 0.05
.csparam step_at = {tstep}
.csparam step_by = {dstep}
vsrc    vs      0       dc {vdd} pwl(0 0 100n {vdd} {tstep} {vdd} {tstep + 1n} {vdd + dstep})
rpkg    vs      vp      0.5
lpkg    vp      vdd     1n

* cell and one unit tail with its drain held at the Vds of a cell's tail
.param vtail  = 0.3
xdut    vbn     vbp     vdd     0       cml_bias
vtail   td      0       {vtail}
xmtail  td      vbn     0       0       sg13_lv_nmos w=51u l=0.3u ng=34

* A beta multiplier has a second operating point with no current, so the op
* is started near the conducting one.
.nodeset v(xdut.ng) = 0.45 v(xdut.pg) = {vdd - 0.55} v(xdut.vc) = 0.6

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* tail current, supply current and replica swing at VDD
op
let itail = -i(vtail) * 1e6
let isupply = -i(vsrc) * 1e6
let swing = (v(vdd) - v(xdut.rep)) * 1000
let bias_n = v(vbn)
let bias_p = v(vbp)
let vlow = 0.9 * v(vdd)
let vhigh = 1.1 * v(vdd)
let vnom = v(vdd)
set itail_ua = "$&itail"
set supply_ua = "$&isupply"
set swing_mv = "$&swing"
set vbn_v = "$&bias_n"
set vbp_v = "$&bias_p"
set vlow = "$&vlow"
set vhigh = "$&vhigh"
set vnom = "$&vnom"

* tail current at VDD -10% and +10%, drain held
alter vsrc dc = $vlow
op
let itail = -i(vtail) * 1e6
set itail_low_ua = "$&itail"
alter vsrc dc = $vhigh
op
let itail = -i(vtail) * 1e6
set itail_high_ua = "$&itail"

* bias voltages after the settling step
let vstep = $vnom + step_by
set vstep = "$&vstep"
alter vsrc dc = $vstep
op
let bias_n = v(vbn)
let bias_p = v(vbp)
set vbn_step_v = "$&bias_n"
set vbp_step_v = "$&bias_p"

* the same with the drain moving with VDD, as a cml_buf tail's does
let drain = 0.3 + $vlow - $vnom
set drain = "$&drain"
alter vsrc dc = $vlow
alter vtail dc = $drain
op
let itail = -i(vtail) * 1e6
set follow_low_ua = "$&itail"
let drain = 0.3 + $vhigh - $vnom
set drain = "$&drain"
alter vsrc dc = $vhigh
alter vtail dc = $drain
op
let itail = -i(vtail) * 1e6
set follow_high_ua = "$&itail"

* start-up from the ramp with every node at 0 V, then a 50 mV step of VDD
* once the bias has settled
reset
tran 0.1n 600n 0 0.1n uic
let itail = -i(vtail) * 1e6
wrdata ramp.txt itail v(vbn) v(vbp)

echo "itail_ua = $itail_ua"
echo "replica_swing_mv = $swing_mv"
echo "supply_ua = $supply_ua"
echo "vbn_v = $vbn_v"
echo "vbp_v = $vbp_v"
echo "itail_low_ua = $itail_low_ua"
echo "itail_high_ua = $itail_high_ua"
echo "follow_low_ua = $follow_low_ua"
echo "follow_high_ua = $follow_high_ua"
echo "vbn_step_v = $vbn_step_v"
echo "vbp_step_v = $vbp_step_v"
echo "step_at_s = $&step_at"
.endc

.end
