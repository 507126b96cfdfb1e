* jetcml div_r_divides bench: does a cml_latch_r divider divide at 1 GHz
* ==============================================================================
* div_r_divides.sp    cml_latch_r divider at one clock, swing and crossings
* ==============================================================================

* The circuit of bench div_r without its hold case: master and slave on
* supplies of their own, VBN from an ideal 200 uA reference into a unit tail
* diode, an ideal CML clock with 10 ps edges, the slave loaded by a cml_buf.
vdd     vdd     0       {vdd}
vmaster vmaster 0       {vdd}
vslave  vslave  0       {vdd}
iref    vdd     vbn     200u
xmref   vbn     vbn     0       0       sg13_lv_nmos w=51u l=0.3u ng=34
vbp     vbp     0       {vdd - 0.5}

.param freq = 1e9
.param edge = 10p
vck     ck      0       dc {vdd - 0.15}
+ pulse({vdd - 0.3} {vdd} 0 {edge} {edge} {0.5/freq - edge} {1/freq})
vck_n   ck_n    0       dc {vdd - 0.15}
+ pulse({vdd} {vdd - 0.3} 0 {edge} {edge} {0.5/freq - edge} {1/freq})

xmaster q_n     q       ck      ck_n    m       m_n     vbn     vbp     vmaster 0       cml_latch_r
xslave  m       m_n     ck_n    ck      q       q_n     vbn     vbp     vslave  0       cml_latch_r
xload   q       q_n     z       z_n     vbn     vbp     vdd     0       cml_buf

* the master output starts 50 mV apart, as in bench div_r; the slave start of
* jetcml/char/divides.py puts the 50 mV on the slave output in its place
.ic v(m) = {vdd - 0.125} v(m_n) = {vdd - 0.175}

.control
set noaskquit

* 16 clock periods of settling, then a window of 8: a divider by two swings
* and crosses once a clock period there
tran 1p 24n
meas tran qmax max v(q) from=16n to=24n
meas tran qmin min v(q) from=16n to=24n
let swing = (qmax - qmin) * 1000
let high = (v(q) - v(q_n)) gt 0
let inside = (time ge 16n) and (time lt 24n)
let points = length(high)
let flips = high[1,points - 1] - high[0,points - 2]
let count = floor(mean(abs(flips) * inside[1,points - 1]) * (points - 1) + 0.5)

* the swing where it divides by two, else 0
let divide = swing * (count = 8)
echo "swing_mv = $&swing"
echo "crossings = $&count"
echo "divide_mv = $&divide"
.endc

.end
