* jetcml kit pair delay bench: an sg13g2_buf_1 pair between a driver pair and a load pair
* ==============================================================================
* kit_buf_1_pair.sp    delay of an sg13g2_buf_1 pair
* ==============================================================================

* supplies
vdd     vdd     0       {vdd}
vdut    vdut    0       {vdd}

* ideal rail-to-rail source, differential clock at 1 GHz
.param freq = 1e9
.param edge = 10p
vsp     sp      0       pulse(0 {vdd} 0 {edge} {edge} {0.5/freq - edge} {1/freq})
vsn     sn      0       pulse({vdd} 0 0 {edge} {edge} {0.5/freq - edge} {1/freq})

* driver pair, device under test pair and load pair
xdrvp   a       sp      vdd     0       sg13g2_buf_1
xdrvn   a_n     sn      vdd     0       sg13g2_buf_1
xdutp   y       a       vdut    0       sg13g2_buf_1
xdutn   y_n     a_n     vdut    0       sg13g2_buf_1
xloadp  z       y       vdd     0       sg13g2_buf_1
xloadn  z_n     y_n     vdd     0       sg13g2_buf_1
cy      y       0       2f
cyn     y_n     0       2f

.control
set noaskquit

* delay at 1 GHz, fourth period, differential crossings as for cml_buf
tran 0.5p 5n
let ind = v(a) - v(a_n)
let outd = v(y) - v(y_n)
meas tran tin_r when ind=0 rise=4
meas tran tout_r when outd=0 rise=4
meas tran tin_f when ind=0 fall=4
meas tran tout_f when outd=0 fall=4
let delay = ((tout_r - tin_r) + (tout_f - tin_f)) * 0.5e12
echo "delay_ps = $&delay"
.endc

.end
