.. ============================================================================
.. ci.rst    time of each step of the flow in CI
.. ============================================================================

==============
jetcml CI time
==============

CI runs ``bash .ci/run``, which installs the system packages and then calls
``make -j N test`` with N the number of cores the run may use. A machine of the
project has 2 cores unless it says more, so the budget of the jetcml
architecture, section 10, is set for 2 cores, and the whole run must end within
60 minutes there.


1 Flow order
============

Each ngspice run uses one thread and a folder of its own, and every KLayout
run of the flow gets a temporary folder of its own, because the kit's PCell
library writes a file of a fixed name to the temporary folder when KLayout
starts. The per-cell steps (layouts, LEF, extraction, tables, check tables and
datasheets) therefore run side by side under ``make -j``.

The sign-off run comes before the tables. Every figure of a bench that it
simulates (buf, div_r, div_p, latch_margin at ss, bias, slice and c2c at tt
and ss) is read from its logs by ``jetcml/char`` with ``--signoff-run``, so
that no bench is simulated twice. Benches that signoff does not run (input
capacitance, supply current, the tap, the bias loop and the kit comparison)
are still simulated for the tables. A parallel build (``make -j2``, run
a147390) and a serial one (``make -j1``, run 344a44c) gave the same tables,
check tables, LEF, Liberty, Verilog and datasheets, value for value.


2 Step times
============

The table below gives the time of each group of steps of ``make test`` on a
fresh clone at run 344a44c, each group made on its own after the groups above
it: with ``make -j2`` under ``taskset -c 0,1``, and with ``make -j8`` on the
whole machine of 8 cores. The system packages of ``.ci/run`` are left out.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Step
     - 2 cores (s)
     - 8 cores (s)
   * - Virtual environment
     - 12
     - 12
   * - Layouts, LEF and extraction
     - 14
     - 6
   * - Liberty and Verilog
     - 249
     - 167
   * - Sign-off run
     - 1047
     - 363
   * - Tables
     - 52
     - 39
   * - Check tables
     - 377
     - 144
   * - pytest
     - 20
     - 20
   * - Datasheets
     - 2
     - 1
   * - Total
     - 1773
     - 753

Inside the sign-off run the longest checks were spec, logic and arcs, which
signoff reported as 994, 739 and 367 s on 2 cores and 336, 198 and 58 s on 8.
Its checks overlap, so these figures do not add up to the run's time.

A whole ``bash .ci/run`` on a fresh clone with an empty HOME took 1753 s
under ``taskset -c 0,1`` at run a147390. The table below gives that time for
later runs, with a second clone run beside it under ``taskset -c 2-7`` on the
other 6 cores of the machine. The divider benches gained their PRBS7 hold
case and the slice its second clock buffer at run 404223f.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25

   * - Run
     - 2 cores (s)
     - 6 cores (s)
   * - b49545b
     - 2694
     - 1176
   * - 1bc5e68
     - 2296
     - 1134
   * - d921f5d
     - 5253
     - 2241
   * - 95e244e
     - 2882
     - 1194
   * - fa97ef9
     - 3194
     - 1305
   * - 70cd528
     - 3763
     - 1639
   * - 200e0e5
     - 4113
     - 1892

At run 1bc5e68 the fmax runs of the latch check leave out the hold case,
which they had run four more times a latch at b49545b. Run d921f5d adds
four simulations to the sign-off run (the divider at 125 C on tt and ff
transistors and the slice at -40 C on tt and ss), and its run under
``taskset -c 0,1`` beside the 6-core one passed the 60 minutes of the
architecture, section 10. Run 95e244e adds a fifth slice run at -40 C and
the divider from its slave start, and ended within the 60 minutes under
``taskset -c 0,1`` beside the 6-core run and a second 6-core run of 4bcb563,
which took 1227 s. It still passes the 35 min of the first part of the
budget; that miss is listed in signoff/pending. Run fa97ef9 holds the wider
cml_bias (263.04 um, with its rsil core resistor) and so the wider slice, and
ended in 3194 s under ``taskset -c 0,1`` beside the 6-core run. Run 70cd528
adds the power-up run of the slice (bench slice_powerup, one run at ss) and
passed the 60 minutes under ``taskset -c 0,1``: the power-up run was the last
that signoff started and ran alone for 392 s at the end of the sign-off run,
and the slice cross-check ran the whole of benches/buf.sp at tt and ss for
the one margin that it reads. Run 200e0e5 places the power-up row first of
the project's rows and cuts buf.sp after its margin in that cross-check, but
its 2-core run took longer still, 4113 s: the run beside it loaded the machine
more (the div_p runs of the sign-off run took 732 s against 372 s at
70cd528), and signoff started the power-up run at 1716 s into its spec
check, not at once. No 2-core run was made alone. Both runs pass the 60
minutes; that miss is listed in signoff/pending as plan:ci:total.


3 Budget
========

The budget of the architecture is given below beside the measured time on 2
cores. The supply study and the routed block are not built yet. The first part
has run over its 35 min since the hold case and the second clock buffer of the
slice came in at run 404223f, by 33.6 min at run 200e0e5 (the whole
``bash .ci/run`` beside a 6-core run), which also passes the 60 min of the
total. Both misses are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 50 18 18

   * - Step
     - Budget on 2 cores
     - Measured on 2 cores
   * - Set-up, layouts, LEF, extraction, tables and Liberty at tt and ss,
       signoff run, pytest
     - 35 min
     - 68.6 min (run 200e0e5, whole run)
   * - Supply study, tt and ss, one ngspice session each, side by side
     - 20 min
     - not built; in a trial of benches/supply.sp before its commit (run
       9d9256c+), 2 of the 15 runs of a corner took 4.6 min each on one core
       at tt
   * - Routed block
     - 5 min
     - not built
   * - Total
     - 60 min
     - 68.6 min (run 200e0e5)
