* jetcml slice bench: both dividers of the slice on cml_bias and a packaged VDD
* ==============================================================================
* slice.sp    divider swings, tail margins and currents of jetcml_slice
* ==============================================================================

* The cell is the probe copy of the extracted slice, with a 0 V source in the
* source of every tail (vtail_CELL). The two load buffers have a supply of
* their own, so that the slice's is its own current.

* supply through the package
vsrc    vs      0       {vdd}
rpkg    vs      vp      0.5
lpkg    vp      vdd     1n
vload   vload   0       {vdd}

* Ideal CML clock into the slice's buffers. The two 0 V sources in series
* hold the input to one side for the operating points of the clock levels.
.param freq = 1e9
.param edge = 10p
vclk    clk0    0       dc {vdd - 0.15}
+ pulse({vdd - 0.3} {vdd} 0 {edge} {edge} {0.5/freq - edge} {1/freq})
vclk_n  clk0_n  0       dc {vdd - 0.15}
+ pulse({vdd} {vdd - 0.3} 0 {edge} {edge} {0.5/freq - edge} {1/freq})
vhold   clk     clk0    dc 0
vhold_n clk_n   clk0_n  dc 0

* master fed from the slave's complement, slave clocked on the other phase,
* each divider on its own clock buffer
xslice  clk     clk_n   ckr     ckr_n   ckp     ckp_n
+       rs_q_n  rs_q    ckr     ckr_n   rm_q    rm_q_n
+       rm_q    rm_q_n  ckr_n   ckr     rs_q    rs_q_n
+       ps_q_n  ps_q    ckp     ckp_n   pm_q    pm_q_n
+       pm_q    pm_q_n  ckp_n   ckp     ps_q    ps_q_n
+       vbn     vbp     vdd     0       jetcml_slice_probe
xload_r rs_q    rs_q_n  zr      zr_n    vbn     vbp     vload   0       cml_buf
xload_p ps_q    ps_q_n  zp      zp_n    vbn     vbp     vload   0       cml_buf

* Both masters start 50 mV apart, as in the divider benches, and the bias
* core is started near its conducting operating point.
.ic v(rm_q) = {vdd - 0.125} v(rm_q_n) = {vdd - 0.175}
+   v(pm_q) = {vdd - 0.125} v(pm_q_n) = {vdd - 0.175}
.nodeset v(xslice.xbias_ng) = 0.45 v(xslice.xbias_pg) = {vdd - 0.55} v(xslice.xbias_vc) = 0.6

.control
set noaskquit

* currents, bias voltages and tail drains at the operating point, clock at its
* common mode
op
let total = -i(vsrc) * 1e6
let clk_r_tail = i(v.xslice.vtail_xclkr) * 1e6
let clk_p_tail = i(v.xslice.vtail_xclkp) * 1e6
let clk_tail = clk_r_tail + clk_p_tail
let r_tail = (i(v.xslice.vtail_xrm) + i(v.xslice.vtail_xrs)) * 1e6
let p_tail = (i(v.xslice.vtail_xpm) + i(v.xslice.vtail_xps)) * 1e6
let bias = total - clk_tail - r_tail - p_tail
let bias_n = v(vbn)
let bias_p = v(vbp)
set supply_ua = "$&total"
set buf_ua = "$&clk_tail"
set buf_r_ua = "$&clk_r_tail"
set buf_p_ua = "$&clk_p_tail"
set divider_r_ua = "$&r_tail"
set divider_p_ua = "$&p_tail"
set bias_ua = "$&bias"
set vbn_v = "$&bias_n"
set vbp_v = "$&bias_p"
foreach tail xclkr_tail xclkp_tail xrm_tail xrs_tail xpm_tail xps_tail
  let drain = v(xslice.$tail)
  echo "vds_$tail = $&drain"
end

* settled clock levels at the latch pins, input held to either side
alter vhold dc = 0.15
alter vhold_n dc = -0.15
op
let level = v(ckr) - v(ckr_n)
set clock_r_high_v = "$&level"
let level = v(ckp) - v(ckp_n)
set clock_p_high_v = "$&level"
alter vhold dc = -0.15
alter vhold_n dc = 0.15
op
let level = v(ckr) - v(ckr_n)
set clock_r_low_v = "$&level"
let level = v(ckp) - v(ckp_n)
set clock_p_low_v = "$&level"
alter vhold dc = 0
alter vhold_n dc = 0

* swings of both slaves and the tails at a crossing of each cell's own input,
* the first after six clock periods
tran 0.5p 10n
meas tran rmax max v(rs_q) from=6n to=10n
meas tran rmin min v(rs_q) from=6n to=10n
meas tran pmax max v(ps_q) from=6n to=10n
meas tran pmin min v(ps_q) from=6n to=10n
let swing_r = (rmax - rmin) * 1000
let swing_p = (pmax - pmin) * 1000
set swing_r_mv = "$&swing_r"
set swing_p_mv = "$&swing_p"

* each slave's swing where it divides by two, a crossing a clock period in the
* window, else 0
let inside = (time ge 6n) and (time lt 10n)
let points = length(time)
let high = (v(rs_q) - v(rs_q_n)) gt 0
let flips = high[1,points - 1] - high[0,points - 2]
let count_r = floor(mean(abs(flips) * inside[1,points - 1]) * (points - 1) + 0.5)
let high = (v(ps_q) - v(ps_q_n)) gt 0
let flips = high[1,points - 1] - high[0,points - 2]
let count_p = floor(mean(abs(flips) * inside[1,points - 1]) * (points - 1) + 0.5)
let divide_r = swing_r * (count_r = 4)
let divide_p = swing_p * (count_p = 4)
set divide_r_mv = "$&divide_r"
set divide_p_mv = "$&divide_p"
let in_xclkr_tail = v(clk) - v(clk_n)
let in_xclkp_tail = v(clk) - v(clk_n)
let in_xrm_tail = v(rs_q_n) - v(rs_q)
let in_xrs_tail = v(rm_q) - v(rm_q_n)
let in_xpm_tail = v(ps_q_n) - v(ps_q)
let in_xps_tail = v(pm_q) - v(pm_q_n)
foreach tail xclkr_tail xclkp_tail xrm_tail xrs_tail xpm_tail xps_tail
  meas tran t_$tail when in_$tail=0 cross=1 td=6n
  let at = t_$tail
  set at = "$&at"
  meas tran vds find v(xslice.$tail) at=$at
  meas tran vgs find v(vbn) at=$at
  echo "crossing $tail $at $&vds $&vgs"
end

* clock at the latch pins of each divider, for its 10 to 90% edges
let clock_r = v(ckr) - v(ckr_n)
let clock_p = v(ckp) - v(ckp_n)
set wr_vecnames
set wr_singlescale
wrdata clock.txt clock_r clock_p

echo "swing_r_mv = $swing_r_mv"
echo "swing_p_mv = $swing_p_mv"
echo "divide_r_mv = $divide_r_mv"
echo "divide_p_mv = $divide_p_mv"
echo "supply_ua = $supply_ua"
echo "bias_ua = $bias_ua"
echo "buf_ua = $buf_ua"
echo "buf_r_ua = $buf_r_ua"
echo "buf_p_ua = $buf_p_ua"
echo "divider_r_ua = $divider_r_ua"
echo "divider_p_ua = $divider_p_ua"
echo "vbn_v = $vbn_v"
echo "vbp_v = $vbp_v"
echo "clock_r_high_v = $clock_r_high_v"
echo "clock_r_low_v = $clock_r_low_v"
echo "clock_p_high_v = $clock_p_high_v"
echo "clock_p_low_v = $clock_p_low_v"
.endc

.end
