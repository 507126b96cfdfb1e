* jetcml tap bench: decoupling capacitance of cml_tap on VBN and VBP
* ==============================================================================
* tap.sp    VBN and VBP capacitance of cml_tap at their bias
* ==============================================================================

* supply and the ideal references of the cell benches
vdd     vdd     0       {vdd}
iref    vdd     vbn     200u
xmref   vbn     vbn     0       0       sg13_lv_nmos w=51u l=0.3u ng=34
.param rep_current = 200u
.include vbp_replica.inc

* the cell's straps on sources of their own, set to the references' voltages
vtapn   tapn    0       dc 0.4 ac 1
vtapp   tapp    0       dc 0.3 ac 1
xdut    tapn    tapp    vdd     0       cml_tap

.control
set noaskquit
op
let bias_n = v(vbn)
let bias_p = v(vbp)
set vbn_v = "$&bias_n"
set vbp_v = "$&bias_p"
alter vtapn dc = $vbn_v
alter vtapp dc = $vbp_v

* capacitance from the current of a 1 V source at 100 MHz; the phase of a
* current into the strap is 90 degrees ahead of its voltage
ac lin 1 100meg 100meg
let cn = imag(-i(vtapn)) / (2 * pi * 100e6) * 1e15
let cp = imag(-i(vtapp)) / (2 * pi * 100e6) * 1e15
echo "vbn_v = $vbn_v"
echo "vbp_v = $vbp_v"
echo "cvbn_ff = $&cn"
echo "cvbp_ff = $&cp"
.endc

.end
