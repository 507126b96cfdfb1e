* jetcml buf check bench: cml_buf output impedance at balance and swing near the toggle rate
* ==============================================================================
* buf_check.sp    cml_buf output impedance and swing near the toggle rate
* ==============================================================================

* The driver adds toggle_hz (.csparam) and the control block that reads the
* gm of the pair fingers, because both come from the table and the netlist.

* supplies and bias
vdd     vdd     0       {vdd}
vdut    vdut    0       {vdd}
iref    vdd     vbn     200u
xmref   vbn     vbn     0       0       sg13_lv_nmos w=51u l=0.3u ng=34
vbp     vbp     0       {vdd - 0.5}

* ideal CML source as in buf.sp, without AC on the inputs
.param freq = 1e9
.param edge = 10p
vsp     sp      0       dc {vdd - 0.15}
+ pulse({vdd - 0.3} {vdd} 0 {edge} {edge} {0.5/freq - edge} {1/freq})
vsn     sn      0       dc {vdd - 0.15}
+ pulse({vdd} {vdd - 0.3} 0 {edge} {edge} {0.5/freq - edge} {1/freq})

* driver, device under test and load
xdrv    sp      sn      a       a_n     vbn     vbp     vdd     0       cml_buf
xdut    a       a_n     y       y_n     vbn     vbp     vdut    0       cml_buf
xload   y       y_n     z       z_n     vbn     vbp     vdd     0       cml_buf
cy      y       0       2f
cyn     y_n     0       2f

* differential test current, 1 A into y and 1 A out of y_n
iy      0       y       dc 0    ac 1
iyn     0       y_n     dc 0    ac -1

.control
set noaskquit

* rates and windows of both transients
* Every value that crosses an analysis is kept as a variable, because the
* vectors of one plot are gone once the next analysis starts.
let rate_at = toggle_hz
let rate_above = 1.25 * toggle_hz
let stop_at = 16 / rate_at
let from_at = 12 / rate_at
let stop_above = 16 / rate_above
let from_above = 12 / rate_above
set rate_at = "$&rate_at"
set rate_above = "$&rate_above"
set stop_at = "$&stop_at"
set from_at = "$&from_at"
set stop_above = "$&stop_above"
set from_above = "$&from_above"

* output impedance at 1 GHz
ac lin 1 1g 1g
let zf = real(frequency)
let zr = real(v(y))
let zi = imag(v(y))
set z_hz = "$&zf"
set z_real_ohm = "$&zr"
set z_imag_ohm = "$&zi"

* swing at the toggle rate
alterparam freq = $rate_at
reset
tran 0.25p $stop_at
meas tran pmax max v(y) from=$from_at to=$stop_at
meas tran pmin min v(y) from=$from_at to=$stop_at
let swing = (pmax - pmin) * 1000
set swing_at_mv = "$&swing"

* swing 25% above it
alterparam freq = $rate_above
reset
tran 0.25p $stop_above
meas tran pmax max v(y) from=$from_above to=$stop_above
meas tran pmin min v(y) from=$from_above to=$stop_above
let swing = (pmax - pmin) * 1000
set swing_above_mv = "$&swing"

echo "z_hz = $z_hz"
echo "z_real_ohm = $z_real_ohm"
echo "z_imag_ohm = $z_imag_ohm"
echo "swing_at_mv = $swing_at_mv"
echo "swing_above_mv = $swing_above_mv"
.endc

.end
