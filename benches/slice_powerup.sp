* jetcml slice power-up bench: both dividers of the slice from 0 V, clock running
* ==============================================================================
* slice_powerup.sp    divider swings of jetcml_slice after a supply ramp
* ==============================================================================

* The bench of slice.sp, but started as a user's chip starts: every node at
* 0 V, VDD ramping from 0 V in 100 ns through the package, and the clock
* running from 0.2 ns on levels that follow the ramping supply. The latches
* have no reset, so each divider must leave whatever state the ramp leaves it
* in and divide by two by itself.

* supply through the package, and the load buffers' own supply on the same ramp
vsrc    vs      0       pwl(0 0 100n {vdd})
rpkg    vs      vp      0.5
lpkg    vp      vdd     1n
vload   vload   0       pwl(0 0 100n {vdd})

* Ideal CML clock of 1 GHz with 10 ps edges from 0.2 ns: low VS - 0.3 V and
* high VS, VS being the ramping source.
.param freq = 1e9
.param edge = 10p
vphase  phase   0       pulse(0 1 0.2n {edge} {edge} {0.5/freq - edge} {1/freq})
bclk    clk     0       v = v(vs) - 0.3 + 0.3 * v(phase)
bclk_n  clk_n   0       v = v(vs) - 0.3 * v(phase)

* master fed from the slave's complement, slave clocked on the other phase,
* each divider on its own clock buffer
xslice  clk     clk_n   ckr     ckr_n   ckp     ckp_n
+       rs_q_n  rs_q    ckr     ckr_n   rm_q    rm_q_n
+       rm_q    rm_q_n  ckr_n   ckr     rs_q    rs_q_n
+       ps_q_n  ps_q    ckp     ckp_n   pm_q    pm_q_n
+       pm_q    pm_q_n  ckp_n   ckp     ps_q    ps_q_n
+       vbn     vbp     vdd     0       jetcml_slice
xload_r rs_q    rs_q_n  zr      zr_n    vbn     vbp     vload   0       cml_buf
xload_p ps_q    ps_q_n  zp      zp_n    vbn     vbp     vload   0       cml_buf

.control
set noaskquit

* no initial condition: uic starts every node at 0 V. The 10 ps print step
* bounds the time step.
tran 10p 260n uic

* each slave's swing over the last 20 ns where it divides by two, a crossing
* a clock period in the window (20), else 0
let inside = time ge 240n
let points = length(time)
meas tran rmax max v(rs_q) from=240n to=260n
meas tran rmin min v(rs_q) from=240n to=260n
meas tran pmax max v(ps_q) from=240n to=260n
meas tran pmin min v(ps_q) from=240n to=260n
let swing_r = (rmax - rmin) * 1000
let swing_p = (pmax - pmin) * 1000
let periods = 20
let high = (v(rs_q) - v(rs_q_n)) gt 0
let flips = high[1,points - 1] - high[0,points - 2]
let count_r = floor(mean(abs(flips) * inside[1,points - 1]) * (points - 1) + 0.5)
let high = (v(ps_q) - v(ps_q_n)) gt 0
let flips = high[1,points - 1] - high[0,points - 2]
let count_p = floor(mean(abs(flips) * inside[1,points - 1]) * (points - 1) + 0.5)
let divide_r = swing_r * (count_r = periods)
let divide_p = swing_p * (count_p = periods)
let divide = divide_r * (divide_r le divide_p) + divide_p * (divide_p lt divide_r)
echo "swing_r_mv = $&swing_r"
echo "swing_p_mv = $&swing_p"
echo "crossings_r = $&count_r"
echo "crossings_p = $&count_p"
echo "divide_r_mv = $&divide_r"
echo "divide_p_mv = $&divide_p"
echo "divide_mv = $&divide"
.endc

.end
