* jetcml c2c bench: cml2cmos driven by a cml_buf, loaded by one sg13g2_inv_1
* ==============================================================================
* c2c.sp    cml2cmos duty cycle, delay and highest rate
* ==============================================================================

* supplies and bias
vdd     vdd     0       {vdd}
vdut    vdut    0       {vdd}
iref    vdd     vbn     200u
xmref   vbn     vbn     0       0       sg13_lv_nmos w=51u l=0.3u ng=34
vbp     vbp     0       {vdd - 0.5}

* ideal CML source, differential clock at freq
.param freq = 1e9
.param edge = 10p
.csparam vsupply = {vdd}
vsp     sp      0       pulse({vdd - 0.3} {vdd} 0 {edge} {edge} {0.5/freq - edge} {1/freq})
vsn     sn      0       pulse({vdd} {vdd - 0.3} 0 {edge} {edge} {0.5/freq - edge} {1/freq})

* driver, device under test and load
xdrv    sp      sn      a       a_n     vbn     vbp     vdd     0       cml_buf
xdut    a       a_n     y       vbn     vbp     vdut    0       cml2cmos
xload   z       y       vdd     0       sg13g2_inv_1

.control
set noaskquit

* supply current of the cell, input held high
op
let idd = -i(vdut) * 1e6
set idd_ua = "$&idd"

* duty cycle and delay at 1 GHz, fourth and fifth periods
tran 0.5p 6n
let ind = v(a) - v(a_n)
let half = vsupply / 2
meas tran tin_r when ind=0 rise=4
meas tran tin_f when ind=0 fall=4
meas tran tout_r when v(y)=half rise=4
meas tran tout_f when v(y)=half fall=4
meas tran tnext_r when v(y)=half rise=5
let delay_r = (tout_r - tin_r) * 1e12
let delay_f = (tout_f - tin_f) * 1e12
let delay = (delay_r + delay_f) / 2
let duty = (tout_f - tout_r) / (tnext_r - tout_r) * 100
set delay_rise_ps = "$&delay_r"
set delay_fall_ps = "$&delay_f"
set delay_ps = "$&delay"
set duty_pct = "$&duty"

* highest rate: bisection in 8 steps between 1 and 32 GHz; a step passes
* when the output comes within 10% of both rails in the last four periods
set flo = 1e9
set fhi = 32e9
repeat 8
  let fmid = ($flo + $fhi) / 2
  let tstop = 16 / fmid
  let tfrom = 12 / fmid
  set fv = "$&fmid"
  set tv = "$&tstop"
  set tf = "$&tfrom"
  alterparam freq = $fv
  reset
  tran 0.25p $tv
  meas tran ymax max v(y) from=$tf to=$tv
  meas tran ymin min v(y) from=$tf to=$tv
  let low_pct = ymin / vsupply * 100
  let high_pct = ymax / vsupply * 100
  echo "rail_step $fv $&low_pct $&high_pct"
  if (low_pct <= 10) & (high_pct >= 90)
    set flo = "$fv"
  else
    set fhi = "$fv"
  end
end
let fmax = $flo / 1e9

echo "idd_ua = $idd_ua"
echo "duty_pct = $duty_pct"
echo "delay_ps = $delay_ps"
echo "delay_rise_ps = $delay_rise_ps"
echo "delay_fall_ps = $delay_fall_ps"
echo "fmax_ghz = $&fmax"
.endc

.end
