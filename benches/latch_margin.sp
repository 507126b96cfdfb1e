* jetcml latch margin bench: tail margin of cml_latch_r and cml_latch_p in a slice
* ==============================================================================
* latch_margin.sp    latch tail margins at a data crossing, 230 uA
* ==============================================================================

* supply
vdd     vdd     0       {vdd}

* VBP from the ideal replica at the slice current
.param rep_current = 230u
.include vbp_replica.inc

* driver inputs: data at balance, clock fully switched so that CK is high
vdata   data    0       {vdd - 0.15}
vhigh   high    0       {vdd}
vlow    low     0       {vdd - 0.3}

* cml_latch_r and its drivers on 230 uA
islice_r  vdd     vbn_r   230u
xmslice_r vbn_r   vbn_r   0       0       sg13_lv_nmos w=51u l=0.3u ng=34
xdata_r   data    data    d_r     d_r_n   vbn_r   vbp     vdd     0       cml_buf
xclock_r  high    low     ck_r    ck_r_n  vbn_r   vbp     vdd     0       cml_buf
xlatch_r  d_r     d_r_n   ck_r    ck_r_n  q_r     q_r_n   vbn_r   vbp     vdd     0       cml_latch_r

* cml_latch_p and its drivers on 230 uA
islice_p  vdd     vbn_p   230u
xmslice_p vbn_p   vbn_p   0       0       sg13_lv_nmos w=51u l=0.3u ng=34
xdata_p   data    data    d_p     d_p_n   vbn_p   vbp     vdd     0       cml_buf
xclock_p  high    low     ck_p    ck_p_n  vbn_p   vbp     vdd     0       cml_buf
xlatch_p  d_p     d_p_n   ck_p    ck_p_n  q_p     q_p_n   vbn_p   vbp     vdd     0       cml_latch_p

* copies of the tails at each tail's Vds, for their vdss
vcopy_r   copy_r  0       0.3
xmcopy_r  copy_r  vbn_r   0       0       sg13_lv_nmos w=51u l=0.3u ng=34
vcopy_p   copy_p  0       0.3
xmcopy_p  copy_p  vbn_p   0       0       sg13_lv_nmos w=51u l=0.3u ng=34

.control
set noaskquit

* Both data inputs of each latch sit at the middle of the driver's swing, the
* data crossing, taken at DC as in buf.sp.
op
let vds_r = v(xlatch_r.tail)
let vds_p = v(xlatch_p.tail)
set vds_r = "$&vds_r"
set vds_p = "$&vds_p"
alter vcopy_r dc = $vds_r
alter vcopy_p dc = $vds_p
op
let vdss_r = @n.xmcopy_r.nsg13_lv_nmos[vdss]
let vdss_p = @n.xmcopy_p.nsg13_lv_nmos[vdss]
let margin_r = ($vds_r - vdss_r) * 1000
let margin_p = ($vds_p - vdss_p) * 1000
let vds_r_mv = $vds_r * 1000
let vds_p_mv = $vds_p * 1000

echo "r_tail_vds_mv = $&vds_r_mv"
echo "r_tail_margin_mv = $&margin_r"
echo "p_tail_vds_mv = $&vds_p_mv"
echo "p_tail_margin_mv = $&margin_p"
echo "tail_margin_mv = $&margin_r"
echo "tail_margin_mv = $&margin_p"
.endc

.end
