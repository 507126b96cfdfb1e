* jetcml bias step bench: VBP after a VDD step with VBN held
* ==============================================================================
* bias_step.sp    VBP loop response to a 50 mV VDD step, VBN held
* ==============================================================================

* The including run sets vbn_hold to the operating VBN of the corner. Holding
* VBN keeps the slow settling of the core out of the VBP loop's response.

* supply through the package, stepped by 50 mV in 1 ns at 20 ns
.param edge_end = 21n
.csparam edge_end_s = {edge_end}
vsrc    vs      0       dc {vdd} pwl(0 {vdd} {edge_end - 1n} {vdd} {edge_end} {vdd + 0.05})
rpkg    vs      vp      0.5
lpkg    vp      vdd     1n

* cell with VBN held and one unit tail on it
xdut    vbn     vbp     vdd     0       cml_bias
vhold   vbn     0       {vbn_hold}
vtail   td      0       0.3
xmtail  td      vbn     0       0       sg13_lv_nmos w=51u l=0.3u ng=34

.nodeset v(xdut.ng) = 0.45 v(xdut.pg) = {vdd - 0.55} v(xdut.vc) = 0.6

.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 0.05n 300n 0 0.05n
wrdata step.txt v(vbp)
echo "edge_end_s = $&edge_end_s"
.endc

.end
