* jetcml div_p bench: two cml_latch_p as a master-slave divide-by-two
* ==============================================================================
* div_p.sp    cml_latch_p divider swing, tail, clock-to-Q, fmax and VBP
* ==============================================================================

* supplies and bias
vdd     vdd     0       {vdd}
vmaster vmaster 0       {vdd}
vslave  vslave  0       {vdd}
iref    vdd     vbn     200u
xmref   vbn     vbn     0       0       sg13_lv_nmos w=51u l=0.3u ng=34

* VBP from the ideal replica at the unit current
.param rep_current = 200u
.include vbp_replica.inc

* ideal CML clock at freq
.param freq = 1e9
.param edge = 10p
vck     ck      0       dc {vdd - 0.15}
+ pulse({vdd - 0.3} {vdd} 0 {edge} {edge} {0.5/freq - edge} {1/freq})
vck_n   ck_n    0       dc {vdd - 0.15}
+ pulse({vdd} {vdd - 0.3} 0 {edge} {edge} {0.5/freq - edge} {1/freq})

* master, slave and load
xmaster q_n     q       ck      ck_n    m       m_n     vbn     vbp     vmaster 0       cml_latch_p
xslave  m       m_n     ck_n    ck      q       q_n     vbn     vbp     vslave  0       cml_latch_p
xload   q       q_n     z       z_n     vbn     vbp     vdd     0       cml_buf

* Start every transient 50 mV apart on the master output. Without uic the
* operating point is solved with these held, so the rest of the divider starts
* from a consistent state and never from its symmetric point.
.ic v(m) = {vdd - 0.125} v(m_n) = {vdd - 0.175}

.control
set noaskquit

* Tail current at balance. The op ignores .ic and holds the clock at its dc
* value, the common mode, so the divider sits at its symmetric point.
op
let tail = -i(vmaster) * 1e6
set tail_ua = "$&tail"
let bias = v(vbp)
set vbp_v = "$&bias"

* swing and clock-to-Q at 1 GHz, from the seventh period
alterparam freq = 1e9
reset
tran 0.5p 10n
meas tran qmax max v(q) from=6n to=10n
meas tran qmin min v(q) from=6n to=10n
let swing = (qmax - qmin) * 1000
set swing_mv = "$&swing"

* The slave goes transparent as CK falls, so each output crossing is taken
* from the last falling clock crossing within one period before it.
let clkd = v(ck) - v(ck_n)
let outd = v(q) - v(q_n)
meas tran tq_r when outd=0 rise=1 td=6n
meas tran tq_f when outd=0 fall=1 td=6n
let back_r = tq_r - 1n
let back_f = tq_f - 1n
set back_r = "$&back_r"
set back_f = "$&back_f"
meas tran tck_r when clkd=0 fall=1 td=$back_r
meas tran tck_f when clkd=0 fall=1 td=$back_f
let clk_q = ((tq_r - tck_r) + (tq_f - tck_f)) * 0.5e12
set clk_q_ps = "$&clk_q"

* fmax: bisection in 8 steps between 1 and 32 GHz
* A step passes when the slave output swings 200 mV and crosses exactly once
* per clock period over a window of whole periods after the settling periods.
* A divider that has fallen to its symmetric point, or divides by another
* ratio, gives another count.
set settle = 12
set window = 8
set flo = 1e9
set fhi = 32e9
repeat 8
  let fmid = ($flo + $fhi) / 2
  let tfrom = $settle / fmid
  let tstop = ($settle + $window) / fmid
  let tmax = 1 / (250 * fmid)
  set fv = "$&fmid"
  set tf = "$&tfrom"
  set tv = "$&tstop"
  set tm = "$&tmax"
  alterparam freq = $fv
  reset
  tran $tm $tv
  meas tran pmax max v(q) from=$tf to=$tv
  meas tran pmin min v(q) from=$tf to=$tv
  let pp = (pmax - pmin) * 1000

  * crossings: sign changes of the differential output inside the window
  let high = (v(q) - v(q_n)) gt 0
  let inside = (time ge $tf) and (time lt $tv)
  let points = length(high)
  let flips = high[1,points - 1] - high[0,points - 2]
  let count = floor(mean(abs(flips) * inside[1,points - 1]) * (points - 1) + 0.5)
  let expected = $window
  echo "fmax_step $fv $&pp $&count $&expected"
  if (pp >= 200) and (count = expected)
    set flo = "$fv"
  else
    set fhi = "$fv"
  end
end
let fmax = $flo / 1e9

echo "tail_ua = $tail_ua"
echo "swing_mv = $swing_mv"
echo "clk_q_ps = $clk_q_ps"
echo "fmax_ghz = $&fmax"
echo "vbp_v = $vbp_v"
.endc

.end
