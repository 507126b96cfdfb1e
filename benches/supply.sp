* jetcml supply bench: rival dividers under a PRBS7 clock and supply tones
* ==============================================================================
* supply.sp    supply current and S(f) of the dividers r, p and static
* ==============================================================================

.include prbs7.inc

* clean supply of the clock stages and loads, with a reference of its own
vclean  vclean  0       {vdd}
iref    vclean  vbn_c   200u
xmref   vbn_c   vbn_c   0       0       sg13_lv_nmos w=51u l=0.3u ng=34
rvbp_c  vbp_c   0       100k

* divider supplies: the tone sits on each
.param amp = 0
.param ftone = 7.874e6
vsup_r  vdd_r   0       dc {vdd} sin({vdd} {amp} {ftone})
vsup_p  vdd_p   0       dc {vdd} sin({vdd} {amp} {ftone})
vsup_s  vdd_s   0       dc {vdd} sin({vdd} {amp} {ftone})

* PRBS7 clock at 2 Gb/s
xprbs   bit     prbs7
vlow    low     0       {vdd - 0.3}
vhigh   high    0       {vdd}
esp     sp      low     bit     0       0.3
esn     sn      high    bit     0       -0.3
ecmos   bitc    0       bit     0       {vdd}

* divider r: clock buffer and load on the clean supply, bias and tap on its own VDD
xclk_r  sp      sn      ck_r    ck_r_n  vbn_c   vbp_c   vclean  0       cml_buf
vdiv_r  vdd_r   vdd_rd  0
xm_r    q_r_n   q_r     ck_r    ck_r_n  m_r     m_r_n   vbn_r   vbp_r   vdd_rd  0       cml_latch_r
xs_r    m_r     m_r_n   ck_r_n  ck_r    q_r     q_r_n   vbn_r   vbp_r   vdd_rd  0       cml_latch_r
vbias_r vdd_r   vdd_rb  0
xbias_r vbn_r   vbp_r   vdd_rb  0       cml_bias
xtap_r  vbn_r   vbp_r   vdd_r   0       cml_tap
xload_r q_r     q_r_n   z_r     z_r_n   vbn_c   vbp_c   vclean  0       cml_buf

* divider p
xclk_p  sp      sn      ck_p    ck_p_n  vbn_c   vbp_c   vclean  0       cml_buf
vdiv_p  vdd_p   vdd_pd  0
xm_p    q_p_n   q_p     ck_p    ck_p_n  m_p     m_p_n   vbn_p   vbp_p   vdd_pd  0       cml_latch_p
xs_p    m_p     m_p_n   ck_p_n  ck_p    q_p     q_p_n   vbn_p   vbp_p   vdd_pd  0       cml_latch_p
vbias_p vdd_p   vdd_pb  0
xbias_p vbn_p   vbp_p   vdd_pb  0       cml_bias
xtap_p  vbn_p   vbp_p   vdd_p   0       cml_tap
xload_p q_p     q_p_n   z_p     z_p_n   vbn_c   vbp_c   vclean  0       cml_buf

* divider static: the kit's flip-flop with Q_N to D, reset for the first 0.5 ns
xclk_s  ck_s    bitc    vclean  0       sg13g2_buf_1
vrst    rst_s   0       pwl(0 0 0.5n 0 0.51n {vdd})
vdiv_s  vdd_s   vdd_sd  0
xff_s   q_s     q_s_n   ck_s    q_s_n   rst_s   vdd_sd  0       sg13g2_dfrbp_1
xload_s z_s     q_s     vclean  0       sg13g2_inv_1

* every run starts from the same state
.ic v(m_r) = {vdd - 0.125} v(m_r_n) = {vdd - 0.175}
+   v(m_p) = {vdd - 0.125} v(m_p_n) = {vdd - 0.175}
.nodeset v(xbias_r.ng) = 0.45 v(xbias_r.pg) = {vdd - 0.55} v(xbias_r.vc) = 0.6
+        v(xbias_p.ng) = 0.45 v(xbias_p.pg) = {vdd - 0.55} v(xbias_p.vc) = 0.6

.csparam maxstep = 20p
.csparam settle  = 5n
.csparam record  = 127n

.control
set noaskquit
set wr_singlescale
set wr_vecnames
let stop = settle + record
set stop = "$&stop"
set step = "$&maxstep"

* The quiet run, then each tone at 20 mVpp, then the linearity tones at
* 40 mVpp. Run k writes run_k.txt.
let tones = vector(15)
let amps  = vector(15)
compose tones values 0 1 2 3 4 5 6 7 8 9 10 1 4 7 10
compose amps  values 0 10m 10m 10m 10m 10m 10m 10m 10m 10m 10m 20m 20m 20m 20m
let index = 0
repeat 15
  let tone = tones[index]
  let amplitude = amps[index]
  let frequency = (tone + (tone = 0)) / record
  set amp = "$&amplitude"
  set frequency = "$&frequency"
  set file = "run_$&index"
  alterparam amp = $amp
  alterparam ftone = $frequency
  reset
  tran $step $stop 0 $step
  let out_r = v(q_r) - v(q_r_n)
  let out_p = v(q_p) - v(q_p_n)
  let out_s = v(q_s)
  let idd_r = i(vdiv_r)
  let idd_p = i(vdiv_p)
  let idd_s = i(vdiv_s)
  let ibias_r = i(vbias_r)
  let ibias_p = i(vbias_p)
  wrdata $file out_r out_p out_s idd_r idd_p idd_s ibias_r ibias_p
  echo "case $&index tone $&tone amplitude $amp"
  let index = index + 1
end
.endc

.end
