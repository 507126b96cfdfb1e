* jetcml kit pair supply bench: two sg13g2_buf_1 under complementary PRBS7 data
* ==============================================================================
* kit_buf_1_pair_supply.sp    supply current of an sg13g2_buf_1 pair
* ==============================================================================

.include prbs7.inc

* supplies
vdd     vdd     0       {vdd}
vdut    vdut    0       {vdd}

* PRBS7 data rail to rail, one line and its complement
xprbs   bit     prbs7
esp     sp      0       bit     0       {vdd}
vhigh   high    0       {vdd}
esn     sn      high    bit     0       {-vdd}

* driver pair, device under test pair and load pair
xdrvp   a       sp      vdd     0       sg13g2_buf_1
xdrvn   a_n     sn      vdd     0       sg13g2_buf_1
xdutp   y       a       vdut    0       sg13g2_buf_1
xdutn   y_n     a_n     vdut    0       sg13g2_buf_1
xloadp  z       y       vdd     0       sg13g2_buf_1
xloadn  z_n     y_n     vdd     0       sg13g2_buf_1
cy      y       0       2f
cyn     y_n     0       2f

* record: two pattern periods after the chain has settled
.csparam maxstep = 5p
.csparam settle  = 5n
.csparam record  = 127n

.control
set noaskquit
set wr_singlescale
set wr_vecnames
let stop = settle + record
set stop = "$&stop"
set step = "$&maxstep"
tran $step $stop 0 $step
let idd = -i(vdut)
wrdata supply.txt idd
echo "window_from_s = $&settle"
echo "window_to_s = $&stop"
.endc

.end
