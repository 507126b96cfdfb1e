# jetcml

jetcml is a differential current-mode logic (CML) cell library for IHP SG13G2 at 1.2 V. The
kit's sg13g2_stdcell has no differential cells, so a divider or retimer next to an LNA is
otherwise built from static CMOS, which dumps its switching current on a shared rail. jetcml
gives designers CML cells that are drawn, extracted and characterised from source, and a study
of rival latch topologies judged on what they do to the supply.

## 1. Cells

The table lists the cells built so far, with the sizes of their committed LEF in `lef/`, which
tests/test_readme.py compares with the table. Their datasheets are in `doc/datasheets/`, the row
template is described in `doc/template.rst`, and what is not built or not met yet is listed in
`signoff/pending`. cml_buf and cml2cmos have Liberty views, one file a corner in `lib/`:
`jetcml_CORNER.lib` for the CML cells, with the output delay threshold at 87.5% of VDD, and
`cml2cmos_CORNER.lib`, with its output threshold at 50% like the kit's files. Their Verilog
models with specify blocks, whose delays come from the typical Liberty file, are in `verilog/`.

| cell        | function                                              | size                      |
|-------------|-------------------------------------------------------|---------------------------|
| cml_buf     | differential buffer, rppd loads, unit tail            | 51 sites, 24.48 x 7.56 um |
| cml_latch_r | latch, track and regeneration pairs on a clock pair, rppd loads (rival A) | 80 sites, 38.40 x 7.56 um |
| cml_latch_p | latch as cml_latch_r with PMOS loads on VBP (rival B) | 68 sites, 32.64 x 7.56 um |
| cml_bias    | constant-gm bias with an rsil and rppd core resistor, start-up and VBP replica, drives VBN and VBP | 548 sites, 263.04 x 7.56 um |
| cml_tap     | row end with VBN and VBP decoupling                   | 16 sites, 7.68 x 7.56 um  |
| cml2cmos    | CML pair to full-swing CMOS: mirror amplifier on three unit tails and an inverter | 149 sites, 71.52 x 7.56 um |
| jetcml_slice | block of one row: cml_tap, cml_bias, two cml_latch_r, two cml_buf, two cml_latch_p, cml_tap | 469.44 x 7.56 um |

## 2. Tools

The flow needs the IHP SG13G2 kit under `$PDK_ROOT`, KLayout, Magic, Netgen, ngspice, GNU make,
Python 3.11 with its `venv` module, and `signoff`, the sign-off command of the project's
machines. The Python packages pinned in `pyproject.toml` are installed by the Makefile's first
step into a virtual environment in `build/venv`, from which every Python step of the flow runs.
Nothing is installed into the system Python, which also carries the packages of `signoff`.

`signoff` judges every layout, netlist and figure; the project writes no check of its own for
what it judges. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends
`SIGNOFF OPEN` has every failure on the pending list.

## 3. Commands

On a fresh machine two commands do all the set-up and work:

    make all     # virtual environment, layouts, LEF, extraction, tables, Liberty, datasheets and signoff run signoff/jetcml.toml
    make test    # all of the above, then the pytest suite and the cross-checks of the tables

`bash .ci/run` installs the system packages that the flow uses and then runs `make -j N test`
with N the number of cores it may use. `doc/ci.rst` gives the time of each step.
`make corners` adds the ff, sf and fs rows to the tables, `make steps` compares the supply
benches at a 1 ps time step with the 5 ps step of CI, `make candidates` runs the study of unit
tail devices into build/tables/tail_candidates.csv, and `make views` copies the rebuilt LEF,
Liberty, Verilog, tables and datasheets into the committed folders. The last four are run outside CI.

## 4. Layout of the repository

| path          | contents                                              |
|---------------|-------------------------------------------------------|
| cells/CELL/   | schematic (CDL), layout source (KLayout Ruby), Verilog, description (TOML) |
| template/     | row template shared by every layout                    |
| jetcml/       | LEF writer, characterisation, checks, datasheets       |
| benches/      | ngspice testbenches of the specification rows          |
| lef/, tables/ | committed generated views                              |
| lib/, verilog/ | committed generated Liberty and Verilog with specify  |
| signoff/      | sign-off configuration, locked limits, pending list    |
| tests/        | pytest suite, test inputs, fault patches               |
| doc/          | template and design review tables, datasheets          |
