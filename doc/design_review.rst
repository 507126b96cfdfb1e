.. ============================================================================
.. design_review.rst    review findings, their fixes and tests
.. ============================================================================

=============================
jetcml design review findings
=============================

These tables hold every fault found in the reviews of the jetcml design.
They cover the design review of the architecture, its limits review, the
probe of the S(f) method, the review of the plan filed as issue 3, and the
second round of the design review, which took in the first cells and the
next work. Each row gives the failing case, the change made to the design,
the test or run that will hold it, and its state. The first stage of the
library builds the template, cml_buf with its bench and characterisation, its
LEF and datasheet, the signoff configuration and CI. No other part exists
yet, so most rows are held open by a row of signoff/pending, which CI prints
on every run.

The failing cases were found by reading, hand calculation, short probes and,
in the second round, runs of the first stage. Their figures are those of the
reviews and have not been repeated in this project, except for the one
schematic run given for Q1. A row whose state is not built has no test yet,
and nothing about its fix has been run. Section numbers in the tables are
those of the jetcml architecture.


1 Design review
===============

The design review hunted ordinary faults, limit faults and budget faults
across the whole design. Its nine findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 31 26 23 15

   * - Id
     - Failing case
     - Fix in the design
     - Test or run that will hold it
     - State
   * - R1
     - A divider clocked by the PRBS gives only 64 irregular edges in 127 ns.
       Linear resampling onto a 0.5 ns grid reads 0.76 to 0.85 of a pure
       tone at m = 12 and 0.08 to 0.14 at m = 60, so a correct S(f) fails
       the agreement and the neighbouring-bin fault cannot change the result.
     - Tones m = 1 to 10 only. The TIE is resampled onto 0.5 ns with a
       periodic cubic spline, which reads 0.960 to 1.000 of a pure tone
       (section 9.2).
     - pytest case with a pure tone at the real PRBS edge times, in which
       the FFT and fit values must agree on 10 of 10 tones.
     - Not built. ``plan:study:supply``
   * - R2
     - At a 300 mV swing the PMOS pair of cml_latch_rx sees a source-gate
       voltage of at most 300 mV and carries about 0.1 uA. It adds
       capacitance and no negative conductance, and rival C becomes rival A
       with a heavier load.
     - cml_latch_rx has a design swing of its own, at which the conducting
       PMOS carries at least 10% of the tail current at tt and at ss
       (section 3.3).
     - Bench row rx.pmos_share_pct on the cml_latch_rx schematic, before
       layout starts.
     - Not built. ``jetcml:spec:rx_pmos_share``
   * - R3
     - PMOS triode loads with their gates at VSS swing 189 mV at ff and
       -40 C and 668 mV at ss and 125 C. At the slow corner the data pair
       of cml_latch_p is driven into triode.
     - The load gates are driven from VBP, which a replica loop in cml_bias
       sets. VBP runs on its Metal2 strap at y = 6.72 um (sections 2.1,
       3.3 and 3.4).
     - The div_p swing rows at tt and ss, and the VBP settling row of the
       bias bench (bias.settle_ns).
     - Partly built. cml_latch_p drives its PMOS loads (4 um in 8
       fingers, sized for ss) from VBP, which the divider benches set with
       an ideal replica of one load held 0.3 V below VDD and bounded to the
       rails (VBP 0.348 V at tt, 0.165 V at ss, run 690d033). div_p_swing
       is met at tt (327.3 mV) and missed at ss (204.0 mV), see section 6.
       ``jetcml:spec:div_p_swing``, ``jetcml:spec:bias_settle``
   * - R4
     - On two cores the kit's 7 x 7 Liberty grids, a 2 ps study step and a
       spec-row fault that re-runs the study would take 98 to 129 minutes,
       against a CI limit of 60 minutes.
     - Liberty grids of 5 x 5 and 3 x 3, one ngspice session per table, a
       fixed 10 ps study step, and sf_neighbour_bin as a command fault on a
       committed TIE record (sections 5, 7.2 and 10).
     - The CI time measured on each run and recorded in every closing note,
       and one whole run on two cores under ``taskset -c 0,1``.
     - Partly in place. The grids and the one session per table are the
       rule of the characterisation driver, and CI time is recorded in
       every closing note. The study step and the sf_neighbour_bin command
       fault are not built.
   * - R5
     - With 8 um pairs and a 12/0.5 um tail, the 230 uA that cml_bias gives
       at ss leaves the latch tail 0.02 V below vdss at a data crossing.
     - The latches start from 12 um pairs and a 20/0.3 um tail. The tail
       must keep 0.1 V of Vds above vdss at a data crossing, at ss, with the
       current of cml_bias (section 3.2).
     - The latch headroom row latch_tail_margin, added with the latches,
       and the slice row slice.tail_margin_mv at ss.
     - Partly built. Both latches sit on the 51/0.3 um unit tail.
       latch_tail_margin reads 105.2 mV for cml_latch_r (12 um track and
       16 um clock pairs) and 110.3 mV for cml_latch_p (12 um track and
       16 um clock pairs) at ss (run a819fa9), so the row is met. The
       slice row reads 94.84 mV at ss (section 8).
       ``jetcml:spec:slice_tail_margin``
   * - R6
     - Stock ORFS on jetcml_site rows inserts sg13g2_buf_1 at the ports
       (DPL-0036), and the kit fillers and clock-tree buffers cannot be
       placed.
     - DONT_BUFFER_PORTS = 1, FILL_CELLS = cml_fill, no kit cell in the
       block, and no clock tree or repair on CML nets (section 8).
     - Block test that fails on any sg13g2\_ instance in the final database.
     - Not built. ``jetcml:routed``
   * - R7
     - The platform PDN script with followpins puts VDD on the VSS rail of
       every MX row and leaves the centre VDD rail without a strap.
     - Own PDN script with Metal1 stripes, VSS at a pitch of 7.56 um and
       offset 0, VDD at the same pitch and offset 3.78 um (section 8).
     - signoff routed check on the block, LVS failing on any short.
     - Not built. ``jetcml:routed``
   * - R8
     - With one Liberty file and CML thresholds at 87.5% of VDD, the output
       delay of cml2cmos is 63 ps late on rising edges and early on falling
       edges against the 50% point of the kit gate that it drives.
     - A separate cml2cmos_CORNER.lib with 50% delay and 20/80% slew
       thresholds (section 5).
     - One cml2cmos arc checked by hand against an ngspice waveform, with
       the output read at 0.6 V.
     - Built. lib/cml2cmos_CORNER.lib uses 50% and 20/80% thresholds, and
       jetcml/char/libcheck.py reads both edges of the A to Y arc off an
       ngspice waveform at tt and ss (section 9).
   * - R9
     - Two cells placed 0.96 um apart leave 0.48 um between their NWell
       bands, below NW.b (0.62 um).
     - A one-site cml_fill, built with the routed block and used as
       FILL_CELLS (sections 2.1 and 8).
     - signoff drc on the routed block.
     - Not built. ``jetcml:routed``


2 Limits review
===============

The limits review was run a second time on the fixed design and found the
three faults below. It did not reach the start-up of cml_bias, the VBP replica
loop, the sf and fs corners, or the cases where signoff cannot serve the
design.

.. list-table::
   :header-rows: 1
   :widths: 5 31 26 23 15

   * - Id
     - Failing case
     - Fix in the design
     - Test or run that will hold it
     - State
   * - L1
     - A divider of two exactly mirrored latches, with no reset and no
       initial condition, can rest at its symmetric point. A run with a tone
       can also start on the other phase from the run without it, and the
       edges paired for the TIE are then not the same edges.
     - Both runs of a divider start from the same 50 mV differential initial
       condition on the master output. signoff ``start`` is set for every
       latch and for cml_dff. The TIE step fails when the two runs differ in
       edge count or in the polarity of the first edge (sections 6 and 9.2).
     - pytest cases in which the TIE of two records with unequal edge
       counts, and of two with opposite first polarity, must fail. The
       study log prints the edge counts.
     - Partly built. Every divider run starts from the same 50 mV
       differential .ic on the master output (benches div_r.sp and
       div_p.sp), and signoff ``start`` sets Q high for both latches. The
       TIE step of the supply study is not built.
       ``plan:study:supply``
   * - L2
     - rppd at wcs (about 286 ohm per square) with the 230 uA of cml_bias at
       ss swings 376 mV. A cell driven by such a neighbour keeps about
       0.07 V of tail Vds above vdss at a data crossing, below the 0.1 V
       rule. signoff ``levels`` drive a fixed vdd - 0.3 V and never reach
       this case.
     - The headroom rule is judged with the slow-corner swing of the
       neighbour at the input. Pairs and tail are sized for that case, or
       the swing is held by a replica (section 3.2).
     - The latch headroom row latch_tail_margin, and the slice row
       slice.tail_margin_mv at ss with every cell driven by a cml_buf on
       cml_bias.
     - Partly built. latch_tail_margin drives each latch from a
       cml_buf on 230 uA with the cml_buf swing of that corner, and its
       clock from a second one. Both latches meet it at ss (run a819fa9).
       The slice row reads 94.84 mV at ss, set by the slave of the r
       divider, after four attempts (section 8).
       ``jetcml:spec:slice_tail_margin``
   * - L3
     - Liberty delay thresholds at 87.5% of VDD sit at mid-swing only at tt.
       At ss (1.08 V, 376 mV of swing) the single-ended threshold is 53 mV
       above mid-swing, worth about 8 ps on a 60 ps edge.
     - The single-ended crossing is taken as the differential crossing at
       tt only. Each Liberty file states its offset from mid-swing in a
       comment (section 5).
     - One ss arc of cml_buf compared with the differential crossing in
       ngspice, with the difference recorded in the table of cml_buf.
     - Built. Each Liberty file states the offset of every output from its
       measured mid-swing, and tables/jetcml_liberty_check.csv holds the
       difference of the ss arc of cml_buf from the differential crossing
       (section 9).


3 Probe of the S(f) method
==========================

A probe of the S(f) method on the static divider of the kit found two more
faults after the design review. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 31 26 23 15

   * - Id
     - Failing case
     - Fix in the design
     - Test or run that will hold it
     - State
   * - P1
     - A four-parameter sine fit in seconds with a free frequency settled on
       wrong amplitudes, up to 16% away from the FFT value on every tone and
       much further when the frequency was bounded without scaling.
     - The fit works in ns and ps, starts its frequency at the tone, bounds
       it within 2% and keeps the best of several starting phases
       (section 9.2).
     - pytest cases with a pure tone and an interleaved pair at the real
       edge times, in which the fit must land within 1% and 5%.
     - Not built. ``plan:study:supply``
   * - P2
     - Rising edges of the static divider are about 30% more sensitive than
       falling edges. The TIE of all edges is then two interleaved
       sinusoids, and the FFT and fit values differ by up to 4.5% on correct
       data.
     - S(f) over all edges is the figure. S(f) for each edge polarity is
       reported as well at m = 1 to 5 (section 9.2).
     - pytest case in which both methods must read interleaved amplitudes
       of 1 and 0.75 as their mean within 5%.
     - Not built. ``plan:study:supply``


4 Plan review of issue 3
========================

Issue 3 holds a review of the plan. Its three cases were found by reading and
hand calculation. Q2 and Q3 have not been simulated, because the supply study
and cml2cmos are not built. Q1 was later shown by one schematic run, and it
is held by a check on the netlists. No slice has been simulated. The cases
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 31 26 23 15

   * - Id
     - Failing case
     - Fix in the design
     - Test or run that will hold it
     - State
   * - Q1
     - Each cell bench makes VBN with a diode copy of that cell's tail, so
       any tail size draws 200 uA on its own bench. In a slice VBN comes
       from the unit tail device in cml_bias. With a 12/0.5 um tail in
       cml_buf (W/L of 24) and 20/0.3 um in cml_bias (W/L of 67), cml_buf
       would draw about 72 uA and swing about 108 mV in a slice, while
       buf_tail and buf_swing still pass.
     - One unit tail device is fixed for the library, the unit tail device
       of the template datasheet. cml_buf and the reference diode of the buf
       bench use it, and every later cell, the diode of cml_bias and every
       bench reference diode will use it too. A larger current is made from
       repeated unit devices.
     - tests/test_unit_tail.py fails when the tail of any cell or the
       reference diode of any bench differs from the unit device. A
       [[fault]] entry plants a cml_buf with another tail size, which must
       fail that check.
     - Fixed in this stage. A schematic run of the buf bench at tt showed
       the case: with a 12/0.5 um tail in 8 fingers in cml_buf and VBN from
       a 20/0.3 um diode, cml_buf drew 119 uA and swung 207 mV, against
       193 uA and 361 mV with the unit device in both places (run at commit
       eb7129f, corner tt).
   * - Q2
     - The supply study does not say what drives VBP. With a 20 mVpp tone
       on the VDD of divider p and VBP an ideal source to VSS, the load
       source-gate voltage moves by the full 20 mV. At about 0.5 V of
       overdrive the load resistance moves by 4%, about 1 ps peak-to-peak on
       a 25 ps load delay, which is as large as the whole effect expected of
       rival A (0.37 ps amplitude). With VBP referred to VDD the term
       vanishes. The replica loop may take 50 ns to settle, so its bandwidth
       falls inside the 7.9 to 79 MHz tones and neither ideal source stands
       for it.
     - The supply study's description states the rule. Each CML divider is
       biased from its own extracted cml_bias, with the decoupling of the
       slice, on the same VDD that carries the tone. The supply current of
       the bias cell is measured separately.
     - The supply study at tt and ss, with the bias current reported apart
       from the divider current.
     - Not built. ``plan:study:supply_bias``
   * - Q3
     - The Liberty input threshold of cml2cmos is a voltage that its CML
       input never crosses. At tt the input moves between 0.90 and 1.20 V,
       and a 50% threshold is 0.6 V. Driving the inputs rail to rail to get
       a crossing makes the pair switch at a 0.6 V common mode with its tail
       starved. In timing analysis the delay of the CML driver then ends at
       87.5% of VDD and that of cml2cmos starts at 50%, which leaves a gap
       or a false correction of opposite sign on rising and falling edges.
     - The cml2cmos description states the rule. Its input delay thresholds
       sit at the middle of the CML swing at each corner and its output
       thresholds at 50%, and it is characterised with CML input levels.
     - cml2cmos characterisation at tt and ss with CML input levels, and
       the hand check of one arc against ngspice given for R8.
     - Built. Both Liberty files set the input delay threshold at 50% of the
       CML input swing (VDD - 0.15 V) and say in their notes that it is a
       share of that swing, not of VDD. cml2cmos is characterised with CML
       input levels (section 9).


5 Second round
==============

The second round of the design review checked the first stage by running it.
It built a fresh clone with an empty HOME, ran the whole sign-off, probed the
extracted cml_buf at ss and the latches on the schematic, planted three faults
in cml_buf and compared cml_buf with the buffers of the kit. The changed plan
and the next work orders were then read. The three planted faults were all
caught by the sign-off. The work that will hold each finding is filed as
follows:

* issue 5, rival latches A and B
* issue 8, a fresh machine from the README, and supply current on the cml_buf
  datasheet
* issue 9, a unit tail with headroom, and cml_buf on it
* issue 10, cml_bias, the constant-gm bias with start-up and the VBP replica
* issue 11, the slice, with cml_tap, and cml_bias driving cml_buf and both
  dividers

The six findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 31 26 23 15

   * - Id
     - Failing case
     - Fix in the design
     - Test or run that will hold it
     - State
   * - S1
     - On a fresh clone with an empty HOME, make all stops because
       matplotlib is missing, since the pinned packages were installed by
       .ci/run alone. Installing the pinned NumPy with the system pip
       replaces the NumPy of the sign-off tool, and the next signoff run
       then fails on import.
     - The Makefile makes a virtual environment with the pinned packages.
       Nothing is installed into the Python of the sign-off tool.
     - The two commands of the README (make all, make test) on a fresh
       clone with an empty HOME, followed by signoff validate.
     - Issue 8. The first step of the Makefile makes a virtual environment
       under build/venv with the packages pinned in pyproject.toml, and
       every Python step runs from it. .ci/run installs nothing into the
       Python of the sign-off tool. On a fresh clone of commit 65c6854
       with an empty HOME, make all passed in 157 s and make test in 139 s
       on 8 cores, and signoff validate then read the configuration. The
       NumPy of the sign-off tool stayed at 2.4.6.
   * - S2
     - In its bench the extracted cml_buf at ss holds its tail only 23 mV
       above vdss at balance (Vds 0.283 V, vdss 0.260 V), and in a slice at
       230 uA no margin is left. No latch on the 15/0.5 um tail reaches the
       margin of the locked slice row.
     - The unit tail is chosen again for a vdss of at most about 0.18 V at
       230 uA at ss (section 3.2.1), and every cell moves to the new device.
     - The buf_tail_margin row at ss at a data crossing at 230 uA, and the
       slice row.
     - Issue 9. The unit tail is now sg13_lv_nmos 51/0.3 um in 34
       fingers, chosen from eight candidates as the one with the least
       supply ripple among those with a vdss of at most 0.18 V at 230 uA
       at ss that keep the cml_buf tail row (template datasheet, section
       5.1, run 2cf8bf2). cml_buf moved to it with a 5.2 um pair and
       3.1 um loads and meets every locked buf row at tt and ss after
       extraction (run 690d033). The buf_tail_margin row reads 70.9 mV at
       ss against 100 mV. Its three attempts are held in the row's
       out_of_reach: the cell as built (70.9 mV, delay 29.70 ps), a 6.6 um
       pair with 2.8 um loads (99.8 mV, delay 33.24 ps) and a 7.2 um pair
       with 2.8 um loads (107.4 mV, delay 35.22 ps), each extracted, so the
       margin is out of reach with the 30 ps delay row and stays pending.
       The margin is read at DC with the driver at balance. On the
       schematic with a 5.4 um pair, a 1 GHz transient read 37 mV more at
       the crossing itself and 18 mV more at the lowest point of the tail
       node, which lags the crossing. ``jetcml:spec:buf_tail_margin``,
       ``jetcml:spec:slice_tail_margin``
   * - S3
     - The PMOS load sized at tt (1.8/0.13 um) carries 134 uA at 0.3 V at
       ss with its gate at 0 V. An ideal VBP replica then drives VBP to
       -0.27 V to hold the swing, which cml_bias cannot do because it cannot
       go below VSS. In the slice the p latch swings about 0.8 V.
     - The PMOS loads are sized for ss, where 4 to 6 um keeps VBP at 0.10 to
       0.23 V. Every VBP source stays between VSS and VDD, and its value is
       printed.
     - The div_p rows with a bounded replica, bias_replica_swing and
       slice_swing_p.
     - Partly built. Issue 5 sized the PMOS loads for ss (4 um in 8
       fingers) and runs the div_p rows with a bounded ideal replica that
       prints VBP. Issue 10 built the replica in cml_bias, whose amplifier
       output stays between VSS and VDD. bias_replica_swing is met at tt and
       ss after extraction (section 7). The slice row slice_swing_p is
       issue 11. ``jetcml:spec:div_p_swing``, ``jetcml:spec:slice_swing_p``
   * - S4
     - The headroom rows of the project, taken at 376 mV and at balance or
       at 200 uA, read 45 to 50 mV better than the locked slice row. No work
       order built that row, so a cell could pass every row of its bench and
       fail the locked one.
     - The headroom rows of each cell are taken at a data crossing at
       230 uA with the swing of the real neighbour. The slice is a separate
       work order.
     - The slice bench with the least margin of every tail, compared once
       with the bench of the cell at the current and swing of the slice.
     - Partly built. Issue 9 added buf_tail_margin, taken with the cell and
       its cml_buf driver both on 230 uA, so that the driver swings as a
       slice neighbour does. Issue 5 adds
       latch_tail_margin at 230 uA with the real neighbour swing, and
       issue 11 adds the slice bench and its one comparison with the bench
       of the cell. ``jetcml:spec:buf_tail_margin``,
       ``jetcml:spec:slice_tail_margin``
   * - S5
     - A unit tail with a low vdss changes by 17 to 19 uA per 100 mV of Vds
       near 0.3 V. On VBN with its drain at VDD the bias bench then reads
       over 300 uA against a bias_itail maximum of 260, and a line change
       of about 9% against a bias_line maximum of 5%.
     - The bias bench holds the drain of the unit tail at the tail Vds of a
       cell at that corner. The change with a drain that follows VDD is
       given as a table figure.
     - The bias bench rows, and the table figure as explained by the supply
       study.
     - Issue 10. The bias bench holds the drain of the unit tail at 0.3 V
       while VDD moves, and bias_itail and bias_line are met at tt and ss
       after extraction (section 7). The change with a drain that follows
       VDD is the table figure line_follow_pct, 16.2% at tt and 14.5% at
       ss. The supply study that explains it is not built.
       ``plan:study:supply``
   * - S6
     - Single-cell supply benches at a 1 ps step, at tt and ss and for the
       kit pair as well, take the CI on two cores past 60 minutes. Only the
       first stage had its CI time measured.
     - A 5 ps step in CI, compared once with a 1 ps step outside CI. The
       kit comparison runs at tt only, and every work order records its CI
       time on two cores under taskset.
     - The CI time in every closing note.
     - Issue 8. The single-cell supply benches run at a 5 ps maximum step
       in CI and were compared once with a 1 ps run outside CI, with the
       difference in tables/cml_buf_check.csv. The kit comparison runs at
       tt only. The CI time is recorded in every closing note, on the
       machine and under ``taskset -c 0,1``. In run 503d4a1 the 1 ps step
       moved the IDD mean, peak to peak and RMS of cml_buf by 0.0, -1.0
       and +2.3% at tt and by 0.0, +0.1 and +1.9% at ss, and those of the
       kit pair by -0.1, +0.1 and +0.2% at tt.
   * - S7
     - An ideal 10 ps clock crosses faster than the clock buffers' tails follow.
     - The margin is also read at balance.
     - slice_balance_margin and slice_tail_margin.
     - Pending at 98.1 mV at ss, the tail of buf_tail_margin.


6 Latch attempts
================

The latches were sized on extracted layouts of the shared latch generator,
each run with the divider bench at ss (``jetcml/char``, 8 fmax steps between
1 and 32 GHz). The sizes are the track, regeneration and clock pair widths
with their finger counts, and the load. The first row of each latch is the
cell as committed (run 690d033). The other rows were made with the
generator and benches of 0ac6645 with the sizes changed, with 16 counted
periods in place of the 8 of the committed bench.

.. list-table::
   :header-rows: 1
   :widths: 14 30 10 10 10 10 16

   * - Cell
     - Sizes (um / fingers)
     - Swing (mV)
     - Clock to Q (ps)
     - fmax (GHz)
     - Margin (mV)
     - Rows missed
   * - cml_latch_r
     - 12/8, 8/6, 16/12, rppd 3.1 um (as built)
     - 381.4
     - 96.0
     - 4.027
     - 105.2
     - clk_q
   * - cml_latch_r
     - 8/6, 8/6, 8/6, rppd 3.0 um
     - 347.3
     - 89.1
     - 4.148
     - 57.0
     - clk_q, margin
   * - cml_latch_r
     - 10/8, 8/6, 12/8, rppd 3.0 um
     - 362.4
     - 93.2
     - 4.027
     - 84.8
     - clk_q, margin
   * - cml_latch_r
     - 12/8, 8/6, 16/12, rppd 2.8 um
     - 335.1
     - 89.9
     - 3.664
     - 106.1
     - clk_q, fmax
   * - cml_latch_p
     - 10/8, 10/8, 8/6, PMOS 4 um in 8 (as built)
     - 204.0
     - 83.2
     - 1.484
     - 70.8
     - swing, clk_q, fmax, margin
   * - cml_latch_p
     - 12/8, 8/6, 16/12, PMOS 4 um in 8
     - 37.6
     - n/a
     - 1.0
     - 110.2
     - rests at its symmetric point
   * - cml_latch_p
     - 12/8, 8/6, 16/12, PMOS 5 um in 8
     - 36.6
     - n/a
     - 1.0
     - 110.5
     - rests at its symmetric point
   * - cml_latch_p
     - 8/6, 8/6, 8/6, PMOS 4 um in 8
     - 37.8
     - n/a
     - 1.0
     - 61.0
     - rests at its symmetric point

No attempt brings clock-to-Q near 60 ps. The schematic probes of the jetcml
architecture, section 3.2.1, gave 58 to 73 ps before wiring, and the
extracted latches add about 20 ps, most of it from the side coupling of the
full-height drain and source strips of the PCells on Q (5.3 fF of wiring on
each output of cml_latch_r). A fmax of 1.0 GHz means that no step of the
search divided. Three of the p latches rest at their symmetric point at ss,
while cml_latch_r with the same pairs divides. The cause in the PMOS loads
was not probed further. A clock-to-Q of n/a was not measured. The rows that stay
unmet are listed in signoff/pending with these records. The latches were
widened again for the slice, as section 8 describes, and the first row of
each latch above is no longer the cell as built.


7 Bias
======

cml_bias follows the jetcml architecture, section 3.4, with four changes that
the bias rows forced. Each was chosen from schematic probes made while sizing
the cell, with its benches and the sizes changed. Those probes are not kept
in the repository. The figures are those of the extracted cell at run
a7732cd, whose R1 was rppd; rows T6 and T7 give the R1 that replaced it.

* MN2 is cascoded. A plain beta multiplier with 1 or 2 um NMOS and a 1 um
  PMOS mirror moved the unit tail current by 5.2 to 6.2% for VDD at +10% or
  -10% at tt and ss, above the 5% of bias_line. The MN2 device in weak
  inversion sees all of the supply's move on its drain. The cascode gate VC
  sits one MN1 voltage and one core current through R2 above VSS, so it
  tracks the core across corners, and the NMOS output mirror MN5 has a
  cascode on the same gate. The cell moves its current by 3.8% at tt and
  4.1% at ss.
* The start-up branch senses the cascode gate VC and not NG. At ss the core
  conducts a little through leakage during the VDD ramp, which raised NG far
  enough to hold the sense device on against a weak pull-up. The start-up
  then never acted and the ramp case took 221 ns. A stronger pull-up left the
  start-up on at ff, where the tail current rose to 245 uA. Between the stuck
  and the working state at ss VC rises by about 0.3 V and NG by about 0.2 V. With the pull-up of 0.5/3
  um the extracted cell starts in 97.5 ns at tt and 169.4 ns at ss. MS3 sinks
  33 uA from PG at tt and 16 uA at ss with the core held off, about a tenth of
  the unit current.
* The reference is 4/15 of VDD below VDD, from 15 equal rhigh units. A
  reference made of the core current through an rppd resistor would follow
  that current, which rises by a third from tt to ss, and the replica swing
  would leave its 270 to 330 mV window. The fraction of VDD gives 320 mV at
  1.2 V and 288 mV at 1.08 V.
* The unit current is 170 uA at tt and 226 uA at ss, not 200 and 230. The
  constant-gm current rises by 33% from tt to ss, and the cml_latch_p load of
  the replica cannot carry more than about 230 uA at ss with 288 mV across
  it while VBP stays above VSS. At 236 uA the replica swing read 339 mV with
  VBP at 0.13 V, the floor of the amplifier.

The table below gives the locked rows and the loop figures of the extracted
cell (run a7732cd).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 20

   * - Figure
     - tt
     - ss
     - Limit
   * - Unit tail current (uA)
     - 170.2
     - 226.4
     - 150 to 260
   * - Line, drain at 0.3 V (%)
     - 3.80
     - 4.13
     - at most 5
   * - Start-up (ns)
     - 97.5
     - 169.4
     - at most 200
   * - Settling after a 50 mV step up (ns)
     - 16.6
     - 38.4
     - at most 50
   * - Replica swing (mV)
     - 316.6
     - 302.4
     - 270 to 330
   * - VBP loop phase margin (degrees)
     - 66.8
     - 86.7
     - none
   * - Supply current (uA)
     - 464.5
     - 577.7
     - none

The ff, sf and fs rows of tables/cml_bias.csv (run fe8f8db, made outside CI)
meet every bias row but one. At ff the replica swing is 341.8 mV, above the
330 mV of bias_replica_swing, because the reference is 4/15 of 1.32 V. The
rows are judged at tt and ss only, so this is not a pending row.

The settling row is set by VBP. A VDD step moves VBP with it through the
capacitor from VBP to VDD, and the loop pulls it back within a few ns. The
core then settles more slowly, because its positive feedback leaves it a time
constant of some tens of ns, and the replica current follows VBN for that
time. The start-up row at ss has 15% of margin and is the tightest bias row.


8 Slice
=======

jetcml_slice places cml_tap, cml_bias, a cml_buf for the clock, the two
cml_latch_r of divider r, the two cml_latch_p of divider p and cml_tap by
abutment in one row. Its bench runs the extracted slice on a packaged VDD
with the dividers clocked at 1 GHz through the slice's cml_buf. The table
below gives its figures (tables/jetcml_slice.csv, run a819fa9).

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 20

   * - Figure
     - tt
     - ss
     - Limit
   * - Divider r swing (mV)
     - 322.4
     - 409.7
     - 220 to 450
   * - Divider p swing (mV)
     - 291.0
     - 269.4
     - 220 to 450
   * - Least tail margin (mV)
     - 298.0
     - 94.84
     - at least 100
   * - Cell of the least margin
     - r slave
     - r slave
     - none
   * - VBN, VBP (V)
     - 0.389, 0.359
     - 0.406, 0.127
     - none

In the first slice, with the latches of section 6, each divider failed at
one corner: the r divider rested at 15.33 mV at tt and the p divider at
34.41 mV at ss (run 9ebf282). Both latches then held their state through a
hold phase only barely. The clock of the slice comes from one cml_buf that
drives the clock pairs of four latches, so its edges took about 250 ps from
10 to 90% in a probe run of that slice at tt, against the 10 ps ramps of the
latch benches. While the clock
crosses, the track pair still conducts and the master's new value works
against the value that the slave must hold. With a regeneration loop gain
near one, that is enough to bring the divider to its symmetric point. A
schematic probe, run outside the committed benches, confirmed it. The latch
bench with its ideal clock filtered
to a 100 ps time constant left cml_latch_r at its symmetric point at tt on
190 uA, and with a 12 um regeneration pair it divided again.

The attempts below were made on extracted layouts of the latch generator,
each with the slice bench at tt and ss and with the latch benches at ss
(fmax by the 8-step bisection). Sizes are the track, regeneration and clock
pairs of each latch in um and fingers. Attempts 2 and 3 were run on the
commit in the Run column with the sizes changed in the working tree, hence
the trailing +. The latch figures of attempt 1 are those of run 690d033.

.. list-table::
   :header-rows: 1
   :widths: 6 20 20 9 9 10 9 9 8

   * - Attempt
     - cml_latch_r
     - cml_latch_p
     - r swing tt (mV)
     - p swing ss (mV)
     - Least margin ss (mV)
     - r fmax ss (GHz)
     - p fmax ss (GHz)
     - Run
   * - 1
     - 12/8, 8/6, 16/12
     - 10/8, 10/8, 8/6
     - 15.33
     - 34.41
     - 51.74 (p slave)
     - 4.027
     - 1.484
     - 9ebf282
   * - 2
     - 12/8, 10/8, 16/12
     - 10/8, 12/8, 8/6
     - 333.6
     - 242.8
     - 55.80 (p slave)
     - 3.785
     - 1.969
     - 081d7fc+
   * - 3
     - 12/8, 10/8, 12/8
     - 10/8, 12/8, 16/12
     - 326.2
     - 281.4
     - 80.75 (r slave)
     - 3.785
     - 2.695
     - acf9135+
   * - 4 (as built)
     - 12/8, 10/8, 16/12
     - 12/8, 12/8, 16/12
     - 322.4
     - 269.4
     - 94.84 (r slave)
     - 3.785
     - 2.453
     - a819fa9

Attempt 4 is built. Both dividers divide in the slice at every corner, and
the wider regeneration and clock pairs also meet two rows that section 6
left out of reach: the swing of the p divider at ss (284.3 mV against
250 mV) and the tail margin of cml_latch_p at ss (110.3 mV against 100 mV).
The cost is the maximum toggle rate of the r divider at ss, which falls from
4.027 to 3.785 GHz, below the 4 GHz of div_r_fmax. Attempts 2 to 4 all give
3.785 GHz there, and attempt 1, the only one that meets div_r_fmax, leaves
the r divider of the slice at its symmetric point. A divider that fails at
1 GHz on the clock that the slice gives it is a functional fault, while a
toggle rate 5% short is a missed figure, so div_r_fmax is now listed as
pending with these records. The least slice margin stays 5 mV short of
100 mV at ss after four attempts. It is set by the r slave, whose tail sits
at 260.5 mV at the operating point (run a819fa9), and stays pending, measured, as the
jetcml architecture, section 3.1, requires.

The cross-checks compare the least slice margin with the same cell's own
margin bench driven at the slice's tail current, the slice's buffer and
divider currents with unit tail devices at the slice's VBN and tail drain
voltages, and its cml_bias current, VBN and VBP with the table of cml_bias
(tables/jetcml_slice_check.csv, run 8ac5643). Every comparison passes at tt
and ss. The margin ratios are 0.973 and 1.243, and the currents and bias
voltages agree within 0.3%.


9 Converter and Liberty
=======================

cml2cmos converts a CML pair into a CMOS signal for the kit's gates. Its
delay row (c2c_delay, at most 80 ps from the differential input crossing to
Y at half of VDD, with a cml_buf driver and one sg13g2_inv_1 load) decided
the circuit. Schematic probes, run outside the committed benches, compared
the topologies below at ss with the driver and load of the c2c bench. Each
figure is the mean of both edges.

.. list-table::
   :header-rows: 1
   :widths: 46 16 38

   * - Topology
     - Delay ss (ps)
     - What limits it
   * - Mirror amplifier, two inverters, one unit tail
     - 150 to 220
     - The mirror output slews through its whole swing into the first
       inverter, which then switches slowly.
   * - The same with a feedback resistor across the first inverter
     - 140 to 700
     - The tail falls into triode and the resistor limits the swing.
   * - NMOS pair with cross-coupled PMOS loads
     - never switches
     - The loads cannot carry the tail current, so both outputs sit low.
   * - Resistive first stage into a PMOS stage with an NMOS mirror
     - 260 to 1400
     - The high input common mode leaves the pair in triode.
   * - Mirror amplifier into one inverter, two unit tails
     - 77
     - Headroom: pair and mirror set the current, not the tails.
   * - Mirror amplifier into one inverter, three unit tails
     - 72
     - As above, with more current on the pull-down.

The input common mode of a CML signal (VDD - 0.15 V) leaves the tail node of
an NMOS pair near 0.1 V at ss, so the tails run in triode and the current is
set by the pair and the mirror. A single inverter after the mirror, with the
mirror's output device half as wide again as its diode, balances the two
edges, and the output of the mirror then swings from about 0.1 V to VDD.
Adding tail devices still buys pull-down current. The attempts below were
made on extracted layouts (run 1eed5d1 with the cell in the working tree,
hence the trailing +).

.. list-table::
   :header-rows: 1
   :widths: 8 32 12 12 12 12 12

   * - Attempt
     - Devices
     - Delay tt (ps)
     - Delay ss (ps)
     - Duty ss (%)
     - fmax ss (GHz)
     - Run
   * - 1
     - pair 3 um, mirror 3 / 4.5 um, inverter 1 / 2 um, two unit tails,
       99 sites
     - 61.31
     - 81.83
     - 50.53
     - 4.875
     - 1eed5d1+
   * - 2 (as built)
     - the same with three unit tails, 149 sites
     - 56.97
     - 78.72
     - 51.34
     - 4.633
     - 1eed5d1+

Attempt 2 meets all three c2c rows. The sign-off run of the built cell reads
55.78 ps at tt and 77.31 ps at ss (tables/cml2cmos.csv, run 344a44c), which
keeps 3.4% of margin at ss, with a duty cycle of 51.36% and 4.875 GHz there.
The figures of the attempts above come from the project's own runs of the c2c
bench, whose load inverter is the kit's schematic cell, while signoff loads the
cell with the kit's layout of sg13g2_inv_1 extracted by Magic. The third tail
costs 24 um of width and raises the supply current from 327 to 449 uA at tt.
Extraction adds 3 to 6 ps to the schematic delay, most of it on the nodes OUT
and MIRROR (2.2 and 2.4 fF of wiring).

The Liberty views are written by jetcml/char/libchar.py from the extracted
netlists, one ngspice session for each input pair of a cell at a corner over
the 5 x 5 grid of input transition and load. The inputs are driven between
VDD - 0.3 V and VDD, the pin and its complement mirrored, and both outputs of
a pair carry the load of the grid point. The second estimates of
jetcml/char/libcheck.py are listed below (tables/jetcml_liberty_check.csv and
tables/cml2cmos_liberty_check.csv, run 467de1b). Every row passes. The supply
current reads 0.965 at tt and 0.881 at ss of its estimate.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Figure
     - Second estimate
     - Window
   * - Input capacitance
     - W L Cox of the input device plus its gate-drain overlap (lov of the
       kit) times the drain's swing over the input swing
     - 0.8 to 1.7
   * - Mean delay of a CML arc
     - differential input crossing to differential output crossing in a
       fresh ngspice run at the middle grid point
     - 0.85 to 1.15
   * - Offset of each edge of a CML arc at ss
     - threshold less the voltage at which the outputs cross, over the
       edge's slope, signed
     - 0.6 to 1.6
   * - Delay of each edge of cml2cmos
     - crossings read off the waveform at mid-swing and at half of VDD
     - 0.95 to 1.05
   * - Supply energy of cml2cmos from the least to the largest load
     - the added load times VDD squared
     - 0.85 to 1.2
   * - Supply current of cml2cmos, input held (table of the c2c bench)
     - the Liberty leakage of state A over VDD, with the input at 300 mV of
       swing against about 370 mV from the bench's cml_buf driver
     - 0.75 to 1.33

The internal energy of a CML output is negative, because the supply current
of a CML cell barely moves while the energy that charges the load (C VDD^2)
is taken off each rising output, as Liberty expects. Each output of a pair
carries the whole internal energy of its input's edge, which is how the
sign-off compares it, so a power tool that adds both pins of a pair counts
that energy twice. The files say so in their notes.


10 Third round
==============

The third round reviewed the landing of the latches, cml_bias, cml_tap and
the slice by running it, and then read the next work orders. Its findings
are listed below, each with the test or run that will hold it and the work
order that builds it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Id
     - Failing case
     - Test or run that covers it
     - State
   * - T1
     - A latch proven only with a 1 GHz clock may give extra output
       crossings under the 3.5 ns holds and the supply tone of the study.
     - Project rows div_r_prbs_edges and div_p_prbs_edges (a hold case of
       one PRBS7 period, quiet and with a 40 mVpp tone, at tt and ss).
     - Built (section 11.4).
   * - T2
     - The slice clock edge estimated from the latch clock pins alone reads
       half of what is measured.
     - Second estimate of the slice clock edge from the capacitance of the
       whole clock net at the operating point.
     - Built. Rows clock_edge_r_ps and clock_edge_p_ps of the slice's check
       table (section 11).
   * - T3
     - Liberty thresholds sit at mid-swing only for a 300 mV swing, and the
       re-simulation uses the same thresholds, so nothing fails.
     - Each Liberty file states the offset of every output from its measured
       mid-swing. One tt and one ss arc of each latch against the
       differential crossing.
     - Built for cml_buf (section 9). The latches follow with their Liberty
       after the routed block.
   * - T4
     - S(f) is a peak-to-peak and always positive, so a TIE taken with the
       wrong sign passes a comparison by size.
     - Signed in-phase TIE component at m = 1 against minus the delay's
       slope with VDD times the tone.
     - Not built. Supply study, part 1.
   * - T5
     - CI on 2 cores took 41 min before cml2cmos, Liberty, the block and the
       study.
     - The CI time under taskset -c 0,1 in every closing note, and a work
       order that brings CI within 35 min on 2 cores.
     - Built. ``make -j`` with the tables read from the sign-off run; CI took
       1753 s under ``taskset -c 0,1`` at run a147390 (doc/ci.rst).

   * - T6
     - The cold slice rows ran tt only at 1.2 V, where divider r keeps 2.5 mV
       above its 200 mV.
     - Row slice_divides_cold_tt_low (tt, 1.08 V, -40 C).
     - Built. cml_bias R1 is mostly rsil, whose rise with temperature
       offsets the core's cold fall; the row gives 316.4 mV (sign-off
       run of 28914a2).
   * - T7
     - After power-up with the clock running, divider r rested in a small
       state at ss, 1.08 V, 125 C.
     - Row slice_divides_powerup.
     - Built. An rppd quarter of R1 raises that corner's current; 291.7 mV
       (sign-off run of 28914a2).


11 Clock buffers and latch sizes
================================

The slice now gives each divider a cml_buf of its own, both driven from the
slice's one clock input, whose two pins are joined on Metal3 over the two
buffers. With the latches as they were (run 1a061dc+, the working copy
holding the two-buffer slice, sign-off run of the whole library), every row
of the slice is met, and the least tail margin at ss rises from 94.84 to
109.1 mV (r slave). With the latches as built and the clock buffers also
read at balance (tables/jetcml_slice.csv, run f290475) it is 98.08 mV, set by
the clock buffers, and the slice bench gives the following 10 to 90% edges of
the differential clock at the latch pins, the slower of rise and fall.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Clock driver
     - tt (ps)
     - ss (ps)
   * - One cml_buf on four latch clock pairs (architecture, section 3.2.2, schematic)
     - 342
     - 326
   * - One cml_buf per divider, divider r on 28 um clock pairs (extracted)
     - 392.5
     - 404.0
   * - One cml_buf per divider, divider p on 16 um clock pairs (extracted)
     - 215.4
     - 223.5

The check of the slice compares each edge with 2.2 times the load resistance
of the buffer (the kit's rppd of the drawn size at the corner) times the
capacitance of the whole clock net at the operating point of the extracted
slice: the gate, overlap and junction capacitances of every device terminal
on the net and its extracted wiring, with wiring to the other phase counted
twice. For divider r at tt that is 309.7 ps, 0.79 of the bench
(tables/jetcml_slice_check.csv, run f290475). All four ratios lie between
0.79 and 0.86.

11.1 Wiring on Q
----------------

Side coupling between the full-height Metal1 strips that the kit's PCell
draws on every drain and source made most of the wiring on Q. Trial
extractions of the latch with groups of shapes taken out showed Q to TRACK
(1.67 fF) and Q to HOLD (1.39 fF) almost entirely as strip to strip coupling,
while the TRACK and HOLD runs on Metal2 added 0.1 to 0.3 fF. The latch
generator now copies the track and regeneration devices into the cell and
trims their strips. A drain keeps only its lowest contact, and a source only
the contacts above its Via1 landing, so that the strips of Q and Q_N end below
those of the sources. The silicided diffusion carries the finger current
along the rest of the finger. Its resistance is not in the extracted netlist,
which holds capacitance only, and is estimated at a few ohms in series with
each output against a load of about 1.7 kohm. TRACK and HOLD move up by
50 nm to meet the trimmed sources. The clock pairs, the tail and the loads
are drawn as before. Lowering the gate combs away from the output bus saved
0.06 fF in a trial and is blocked by Sal.d at the rppd loads, so the combs
stay.

The table below gives the extracted wiring on Q, summed over every
capacitor of the net, and the device capacitance that the schematic puts on
Q, taken at balance at ss from the drain and gate capacitances of the
devices on Q (intrinsic, overlap and junction). The schematic figure is that
of the 12/10/16 um cml_latch_r of run 1a061dc, the latch of section 8.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16

   * - Latch
     - Wiring on Q before (fF)
     - Wiring on Q, trimmed strips (fF)
     - Devices on Q, schematic (fF)
   * - cml_latch_r
     - 5.60
     - 2.75
     - 23.8
   * - cml_latch_p
     - 6.39
     - 3.63
     - not taken

With the capacitors on Q and Q_N deleted from a copy of the extracted
cml_latch_r, the divider gave 105.4 ps and 4.270 GHz at ss, and with every
wiring capacitor of the latch deleted 99.0 ps and 4.633 GHz (direct ngspice
runs on copies of the sign-off deck, not sign-off figures). The wiring on Q
now costs about 4.5 ps, and most of what remains between extraction and
schematic lies on TRACK, HOLD, TAIL and the inputs.

11.2 Latch sizes
----------------

Schematic probes at ss set the starting points. The tail margin of the latch
depends on the track and clock widths only. In those probes it fell below
100 mV unless they were at least 12 and 14 um, or 14 and 12 um; extracted, a
9 um track pair in 6 fingers on a 28 um clock pair keeps 103.2 mV. A regeneration pair of 6 or 7 um lets
cml_latch_r rest at its symmetric point even on the ideal clock, and one of
8 um does so through the clock buffer when the divider starts 10 mV apart,
while 9 um still divides from there. cml_latch_p needs a 12 um regeneration
pair. Every attempt below was extracted and run with the divider bench, the
margin bench and the slice bench at ss, on the working copy of 1a061dc that
held the two-buffer slice (run 1a061dc+). Sizes are the track,
regeneration and clock pairs in um, and the loads.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 10 12 12 18

   * - Attempt
     - Latch
     - Clock to Q ss (ps)
     - fmax ss (GHz)
     - Latch margin ss (mV)
     - Slice margin ss (mV)
     - Note
   * - as before
     - cml_latch_r 12/10/16, full strips
     - 114.0
     - 3.785
     - 105.2
     - 109.1
     - run 344a44c; slice run 1a061dc+
   * - r1
     - cml_latch_r 12/9/16, full strips
     - 107.0
     - 4.027
     - 105.2
     - 106.6
     -
   * - r2
     - cml_latch_r 12/9/16, trimmed strips
     - 103.2
     - 4.148
     - 105.2
     - 106.0
     -
   * - r3
     - cml_latch_r 12/9/14, trimmed strips
     - 102.4
     - 4.148
     - 101.2
     - 100.9
     - 0.9 mV of slice margin
   * - r4
     - cml_latch_r 12/10.5/16, trimmed strips
     - 113.4
     - 4.027
     - 105.2
     - 110.3
     - signoff sim at 6b197f0+, slice margin at crossings only; 9 um let the divider rest at a small swing at 125 C and 1.32 V with ff or tt devices
   * - r5
     - cml_latch_r 9/12/28, trimmed strips
     - 130.1
     - 4.027
     - 103.2
     - 135.2
     - built, sign-off run of f290475, slice margin of the r slave; r4 rested at balance from a slave start at ff, 1.32 V, 125 C; the wider clock pair slows the slice's r clock edges to 404 ps
   * - as before
     - cml_latch_p 12/12/16, PMOS 4 um in 8, full strips
     - 110.6
     - 2.453
     - 110.3
     - 109.1
     - run 344a44c; slice run 1a061dc+
   * - p1
     - cml_latch_p 12/12/16, PMOS 4 um in 8, trimmed strips
     - 106.5
     - 2.574
     - 110.3
     - 106.0
     - built
   * - p2
     - cml_latch_p 12/12/18, PMOS 4 um in 8, trimmed strips
     - 108.5
     - 2.574
     - 114.7
     - 100.9
     - slower clock edge (249.6 ps)
   * - p3
     - cml_latch_p 12/12/16, PMOS 3 um in 6 with the replicas, trimmed strips
     - 107.8
     - 2.816
     - 109.9
     - 105.8
     - replica swing 347.0 mV at ss

The slice margin is that of the latches of the slice, read at data crossings: the least of them,
set by the r slave, up to r4, and that of the r slave in r5. Against the schematic at ss the latches of r2 and p1 give the ratios below
(schematic runs on the same working copy).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Latch
     - Clock to Q, schematic / extracted (ps)
     - Ratio
     - fmax, schematic / extracted (GHz)
     - Ratio
   * - cml_latch_r
     - 90.0 / 103.2
     - 1.146
     - 4.996 / 4.148
     - 0.830
   * - cml_latch_p
     - 89.9 / 106.5
     - 1.184
     - 3.543 / 2.574
     - 0.727

div_r_fmax is met. The clock-to-Q rows stay unmet after three attempts each
and stay pending with their records. At the unit current a clock-to-Q of
60 ps is not reachable with this latch (architecture, section 3.2.2), and the
drive-2 cells of the next release are the way to a faster divider.

11.3 Why cml_latch_p is slow at ss
----------------------------------

A schematic probe at ss (cml_latch_p 12/12/16, PMOS loads 4 um in 8, the
replica at 200 uA, VBP 0.165 V) found the loads deep in triode. At the data
crossing each load carries 95 uA at a source-drain voltage of 0.098 V, against
a saturation voltage of 0.41 V. The differential output resistance there is
1.29 kohm, against 1.91 kohm for the rppd of cml_latch_r, and the node
capacitance is 60 fF against 54 fF. The output pole is therefore faster than
that of cml_latch_r (2.05 against 1.55 GHz), and the latch loses gain, not
bandwidth, near the crossing, which is why it needs a 12 um regeneration pair
beside a 12 um track pair, where cml_latch_r has one beside a 9 um track pair. At full current the conducting load sits
at 0.286 V and its resistance rises to 3.17 kohm, so the low level settles
through about 3.2 kohm and 60 fF, 190 ps against about 100 ps for the rppd.
The divider's rate at ss is then set by the 200 mV swing rule and not by
division: on the schematic it still divides at 4.875 GHz but swings 198.5 mV
at 3.66 GHz. A narrower load needs VBP closer to VSS. With 3 um in 6 fingers
VBP falls to 0.068 V at 200 uA and to about 0.01 V at 230 uA, and attempt p3
shows the replica loop of cml_bias running out of range. Raising the replica
target to 0.4 V gave 4.51 GHz at ss in the probe, which would change the
swing design of the p divider and was not pursued here.

11.4 Long hold
--------------

Each divider bench ends with a hold case: one PRBS7 period at 2 Gb/s through
a cml_buf on a clean supply, quiet and with a 40 mVpp tone at 1 / 63.5 ns on
the latch supplies. In schematic probes the sizes of section 11.2 gave no
error, while cml_latch_r with an 8/6/8 um latch gave 187 (quiet) and 114
(tone) extra or missing output crossings. The latches as built give none (project rows
div_r_prbs_edges and div_p_prbs_edges, figures in the tables of each latch).
