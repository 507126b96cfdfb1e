* jetcml bias loop bench: VBP loop gain and start-up leakage of cml_bias
* ==============================================================================
* bias_loop.sp    VBP loop gain, start-up and core currents of cml_bias
* ==============================================================================

* The cell is the probe copy of the extracted cml_bias, with the replica load's
* gate on its own port VBPL and 0 V sources in the start-up branch and MN1.

* supply through the package
vsrc    vs      0       {vdd}
rpkg    vs      vp      0.5
lpkg    vp      vdd     1n

* cell and one unit tail with its drain held at the Vds of a cell's tail
xdut    vbn     vbp     vdd     0       vbpl    cml_bias_probe
vtail   td      0       0.3
xmtail  td      vbn     0       0       sg13_lv_nmos w=51u l=0.3u ng=34

* The loop is broken at the load's gate: closed for DC through lbreak, driven
* for AC through cbreak. The gate is a MOS gate, so the break loads nothing.
lbreak  vbp     vbpl    1e3
cbreak  vinject vbpl    1e3
vinject vinject 0       dc 0 ac 1

.nodeset v(xdut.ng) = 0.45 v(xdut.pg) = {vdd - 0.55} v(xdut.vc) = 0.6

* The break's admittances span some twenty decades, and at the sparse
* solver's default relative pivot threshold of 1e-3 the ac solution of the
* extracted cell at tt came out as noise above 40 kHz. A threshold of 1e-2
* pivots on larger entries; where both solved, they agree.
.option pivrel=1e-2

.control
set noaskquit

* currents of the start-up branch and of MN1 at the operating point
op
let startup = (i(v.xdut.vstartup_p) + i(v.xdut.vstartup_n)) * 1e6
let core = i(v.xdut.vcore) * 1e6
set startup_ua = "$&startup"
set core_ua = "$&core"

* Loop gain seen from the break. Unity gain is found on a log grid of 50
* points a decade from 1 kHz to 10 GHz.
ac dec 50 1k 10g
let loop = -v(vbp) / v(vbpl)
let gain = db(loop)
let phase = 180 * cph(loop) / pi
meas ac ugf when gain = 0 fall = 1
meas ac phase_ugf find phase when gain = 0 fall = 1
meas ac gain_dc find gain at = 1k
let margin = 180 + phase_ugf
let unity = ugf / 1e6

echo "startup_left_ua = $startup_ua"
echo "core_ua = $core_ua"
echo "phase_margin_deg = $&margin"
echo "ugf_mhz = $&unity"
echo "loop_gain_db = $&gain_dc"
.endc

.end
