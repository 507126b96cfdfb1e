* jetcml buf bench: cml_buf between a cml_buf driver and a cml_buf load
* ==============================================================================
* buf.sp    cml_buf swing, tail, gain, delay, toggle rate and tail margin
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
vsp     sp      0       dc {vdd - 0.15} ac 0.5
+ pulse({vdd - 0.3} {vdd} 0 {edge} {edge} {0.5/freq - edge} {1/freq})
vsn     sn      0       dc {vdd - 0.15} ac -0.5
+ pulse({vdd} {vdd - 0.3} 0 {edge} {edge} {0.5/freq - edge} {1/freq})

* driver, device under test and load
xdrv    sp      sn      a       a_n     vbn     vbp     vdd     0       cml_buf
xdut    a       a_n     y       y_n     vbn     vbp     vdut    0       cml_buf
xload   y       y_n     z       z_n     vbn     vbp     vdd     0       cml_buf
cy      y       0       2f
cyn     y_n     0       2f

* slice neighbour: driver and cell both on 230 uA, more than cml_bias gives at ss
islice  vdd     vbn_slice 230u
xmslice vbn_slice vbn_slice 0   0       sg13_lv_nmos w=51u l=0.3u ng=34
xdrvs   sp      sn      b       b_n     vbn_slice vbp   vdd     0       cml_buf
xduts   b       b_n     w       w_n     vbn_slice vbp   vdd     0       cml_buf
xloads  w       w_n     x       x_n     vbn_slice vbp   vdd     0       cml_buf
cw      w       0       2f
cwn     w_n     0       2f

* copy of the tail at the tail's Vds, for its vdss
vcopy   copy    0       0.3
xmcopy  copy    vbn_slice 0     0       sg13_lv_nmos w=51u l=0.3u ng=34

.control
set noaskquit

* tail current at balance
op
let tail = -i(vdut) * 1e6
set tail_ua = "$&tail"

* Tail margin of the slice cell at a data crossing, taken at DC. The driver at
* balance holds both inputs at the middle of its swing. A fast edge reads
* higher because the tail node lags it, so DC is the case of a slow driver.
let vds = v(xduts.tail)
set vds_v = "$&vds"
alter vcopy dc = $vds_v
op
let vdss = @n.xmcopy.nsg13_lv_nmos[vdss]
let margin = ($vds_v - vdss) * 1000
let vds_mv = $vds_v * 1000
set tail_vds_mv = "$&vds_mv"
set tail_margin_mv = "$&margin"

* gain at balance
ac lin 1 1meg 1meg
let gain = mag((v(y) - v(y_n)) / (v(a) - v(a_n)))
set gain_vv = "$&gain"

* swing and delay at 1 GHz, fourth period
alterparam freq = 1e9
reset
tran 0.5p 5n
meas tran ymax max v(y) from=3n to=5n
meas tran ymin min v(y) from=3n to=5n
let swing = (ymax - ymin) * 1000
set swing_mv = "$&swing"
let ind = v(a) - v(a_n)
let outd = v(y) - v(y_n)
meas tran tin_r when ind=0 rise=4
meas tran tout_r when outd=0 rise=4
meas tran tin_f when ind=0 fall=4
meas tran tout_f when outd=0 fall=4
let delay = ((tout_r - tin_r) + (tout_f - tin_f)) * 0.5e12
set delay_ps = "$&delay"

* toggle rate: bisection in 8 steps between 1 and 32 GHz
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
  meas tran pmax max v(y) from=$tf to=$tv
  meas tran pmin min v(y) from=$tf to=$tv
  let pp = (pmax - pmin) * 1000
  echo "toggle_step $fv $&pp"
  if pp >= 200
    set flo = "$fv"
  else
    set fhi = "$fv"
  end
end
let toggle = $flo / 1e9

echo "tail_ua = $tail_ua"
echo "gain_vv = $gain_vv"
echo "swing_mv = $swing_mv"
echo "delay_ps = $delay_ps"
echo "toggle_ghz = $&toggle"
echo "tail_vds_mv = $tail_vds_mv"
echo "tail_margin_mv = $tail_margin_mv"
.endc

.end
