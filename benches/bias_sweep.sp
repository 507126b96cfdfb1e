* jetcml bias sweep bench: unit tail current of cml_bias against VDD
* ==============================================================================
* bias_sweep.sp    unit tail current from VDD = 0 to 1.32 V
* ==============================================================================

* supply through the package's resistance
vsrc    vs      0       0
rpkg    vs      vdd     0.5

* cell and one unit tail, its drain at 0.3 V or at VDD when VDD is lower
xdut    vbn     vbp     vdd     0       cml_bias
btail   td      0       V = min(0.3, V(vdd))
xmtail  td      vbn     0       0       sg13_lv_nmos w=51u l=0.3u ng=34

.control
set noaskquit
set wr_singlescale

* Each point starts from the one below it, as a slow supply ramp would, so
* the core leaves its zero-current state only through the start-up branch.
dc vsrc 0 1.32 10m
let itail = -i(btail) * 1e6
wrdata transfer.txt itail
.endc

.end
