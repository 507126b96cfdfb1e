* jetcml div_p bench: two cml_latch_p as a master-slave divide-by-two
* ==============================================================================
* div_p.sp    cml_latch_p divider figures and PRBS hold case
* ==============================================================================

* supplies and bias
.param tone = 0
.param hold = 0
vdd     vdd     0       {vdd}
vmaster vmaster 0       dc {vdd} sin({vdd} {tone} {1 / 63.5n})
vslave  vslave  0       dc {vdd} sin({vdd} {tone} {1 / 63.5n})
iref    vdd     vbn     200u
xmref   vbn     vbn     0       0       sg13_lv_nmos w=51u l=0.3u ng=34

* VBP from the ideal replica at the unit current
.param rep_current = 200u
.include vbp_replica.inc

* ideal CML clock at freq
.param freq = 1e9
.param edge = 10p
vck     ck_ideal   0    dc {vdd - 0.15}
+ pulse({vdd - 0.3} {vdd} 0 {edge} {edge} {0.5/freq - edge} {1/freq})
vck_n   ck_n_ideal 0    dc {vdd - 0.15}
+ pulse({vdd} {vdd - 0.3} 0 {edge} {edge} {0.5/freq - edge} {1/freq})

* PRBS7 clock, x^7 + x^6 + 1 seeded 0000001, 0 to 1 V with 10 ps edges. The
* bits are written out because the XSPICE source of prbs7.inc makes the 0.5 ps
* transients of this deck stop with a timestep too small. td keeps the pattern
* out of every run but the hold case.
vbit    bit     0       pwl(
+ 0n 1  0.25n 1  0.26n 0  3.25n 0  3.26n 1  3.75n 1
+ 3.76n 0  6.25n 0  6.26n 1  7.25n 1  7.26n 0  9.25n 0
+ 9.26n 1  9.75n 1  9.76n 0  10.25n 0  10.26n 1  10.75n 1
+ 10.76n 0  12.25n 0  12.26n 1  14.25n 1  14.26n 0  15.25n 0
+ 15.26n 1  15.75n 1  15.76n 0  17.25n 0  17.26n 1  17.75n 1
+ 17.76n 0  18.25n 0  18.26n 1  19.25n 1  19.26n 0  20.25n 0
+ 20.26n 1  21.75n 1  21.76n 0  22.25n 0  22.26n 1  22.75n 1
+ 22.76n 0  23.25n 0  23.26n 1  23.75n 1  23.76n 0  24.75n 0
+ 24.76n 1  27.25n 1  27.26n 0  27.75n 0  27.76n 1  28.25n 1
+ 28.26n 0  30.25n 0  30.26n 1  31.75n 1  31.76n 0  33.25n 0
+ 33.26n 1  33.75n 1  33.76n 0  34.75n 0  34.76n 1  35.25n 1
+ 35.26n 0  36.25n 0  36.26n 1  37.25n 1  37.26n 0  37.75n 0
+ 37.76n 1  38.75n 1  38.76n 0  39.25n 0  39.26n 1  39.75n 1
+ 39.76n 0  40.25n 0  40.26n 1  41.25n 1  41.26n 0  41.75n 0
+ 41.76n 1  43.75n 1  43.76n 0  44.25n 0  44.26n 1  45.25n 1
+ 45.26n 0  46.75n 0  46.76n 1  47.75n 1  47.76n 0  48.25n 0
+ 48.26n 1  48.75n 1  48.76n 0  49.75n 0  49.76n 1  50.25n 1
+ 50.26n 0  50.75n 0  50.76n 1  52.25n 1  52.26n 0  52.75n 0
+ 52.76n 1  54.25n 1  54.26n 0  55.25n 0  55.26n 1  56.25n 1
+ 56.26n 0  57.25n 0  57.26n 1  57.75n 1  57.76n 0  58.25n 0
+ 58.26n 1  58.75n 1  58.76n 0  59.25n 0  59.26n 1  59.75n 1
+ 59.76n 0  60.25n 0  60.26n 1  63.75n 1  63.76n 0  66.75n 0
+ 66.76n 1  67.25n 1  67.26n 0
+ )     td={hold ? 0 : 1}

* CML levels, buffered on the clean supply
vlow    low     0       {vdd - 0.3}
vhigh   high    0       {vdd}
esp     ckp     low     bit     0       0.3
esn     ckn     high    bit     0       -0.3
xckbuf  ckp     ckn     ck_buf  ck_buf_n        vbn_ck  vbp     vdd     0       cml_buf

* The buffer has a VBN reference of its own. On the divider's VBN its tail
* would move the figures of the ideal-clock runs.
iref_ck vdd     vbn_ck  200u
xmref_ck vbn_ck vbn_ck  0       0       sg13_lv_nmos w=51u l=0.3u ng=34

* The latch clock comes from the ideal source, or from the buffer while hold
* is 1. One deck holds one circuit, so the idle driver stays behind 1 Gohm.
rck     ck_ideal   ck   {hold ? 1g : 1m}
rck_n   ck_n_ideal ck_n {hold ? 1g : 1m}
rbuf    ck_buf     ck   {hold ? 1m : 1g}
rbuf_n  ck_buf_n   ck_n {hold ? 1m : 1g}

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

* hold case, one PRBS7 period through the clock buffer
* The ideal clock is slowed to 1 MHz so that its idle edges add no breakpoints.
alterparam hold = 1
alterparam freq = 1e6
set wr_singlescale
set wr_vecnames

* quiet supply
alterparam tone = 0
reset
tran 20p 69n
let clock = v(ck) - v(ck_n)
let output = v(q) - v(q_n)
wrdata hold_quiet.txt clock output

* 40 mVpp tone on the latch supplies
alterparam tone = 20m
reset
tran 20p 69n
let clock = v(ck) - v(ck_n)
let output = v(q) - v(q_n)
wrdata hold_tone.txt clock output
.endc

.end
