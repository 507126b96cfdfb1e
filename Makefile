# ==============================================================================
# Makefile    build, characterise and sign off the jetcml library
# ==============================================================================

CELLS    := cml_buf cml_latch_r cml_latch_p cml_bias cml_tap cml2cmos
CORNERS  := tt ss
ALL_CORNERS := tt ss ff sf fs
BASE_PYTHON ?= python3
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
SIGNOFF  ?= signoff
CONFIG   := signoff/jetcml.toml
SIGNOFF_RUN := build/signoff/jetcml
SIGNOFF_DONE := build/signoff/jetcml.done
KLAYOUT  ?= klayout

export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export OMP_NUM_THREADS := 1

GDS        := $(CELLS:%=build/gds/%.gds)
LEF        := $(CELLS:%=build/lef/%.lef) build/lef/jetcml_site.lef
NETLISTS   := $(CELLS:%=build/extracted/%.spice)
TABLES     := $(CELLS:%=build/tables/%.csv)
# cml2cmos has no check table of its own. Its duty, delay and rate are c2c rows
# that signoff simulates again, and the check of its library compares its
# supply current with the Liberty leakage.
CHECKS     := $(filter-out build/tables/cml2cmos_check.csv,$(CELLS:%=build/tables/%_check.csv))
DATASHEETS := $(CELLS:%=build/datasheets/%.rst)
CHAR_SOURCES := $(wildcard jetcml/*.py jetcml/char/*.py benches/*.sp benches/*.inc)
# the cross-checks, which only the check tables and the Liberty checks run
CHECK_SOURCES := $(wildcard jetcml/char/crosscheck/*.py)

# the slice of the supply study, a block of the row cells
SLICE    := jetcml_slice
SLICE_VIEWS := build/gds/$(SLICE).gds build/lef/$(SLICE).lef
SLICE_TABLE := build/tables/$(SLICE).csv
SLICE_CHECK := build/tables/$(SLICE)_check.csv
SLICE_SHEET := build/datasheets/$(SLICE).rst
SLICE_SHEET_INPUTS := $(SLICE_TABLE) cells/$(SLICE)/$(SLICE).toml cells/$(SLICE)/$(SLICE).cdl \
  lef/$(SLICE).lef $(foreach cell,$(CELLS),lef/$(cell).lef cells/$(cell)/$(cell).cdl) template/jetcml.rb \
  $(CONFIG) signoff/jetcml.limits.toml jetcml/datasheet.py jetcml/templates/slice.rst \
  $(wildcard build/signoff/jetcml/report.json)

# other cells that a cell's benches instantiate, as its description file names them
USES_cml_latch_r := cml_buf cml_latch_p
USES_cml_latch_p := cml_buf cml_latch_r
USES_cml2cmos    := cml_buf

# Liberty libraries, one file a corner, and the cells whose description names each
LIBRARIES          := jetcml cml2cmos
LIB_CELLS_jetcml   := cml_buf
LIB_CELLS_cml2cmos := cml2cmos
LIBS       := $(foreach lib,$(LIBRARIES),$(CORNERS:%=build/lib/$(lib)_%.lib))
VERILOG    := $(foreach lib,$(LIBRARIES),$(LIB_CELLS_$(lib):%=build/verilog/%.v))
LIB_CHECKS := $(LIBRARIES:%=build/tables/%_liberty_check.csv)

# kit circuits that a cell is compared with, made from the cell's description
KIT_cml_buf := kit_buf_1_pair
KIT_TABLES  := $(foreach cell,$(CELLS),$(if $(KIT_$(cell)),build/tables/$(KIT_$(cell)).csv))

.PHONY: all test pytest signoff views corners steps candidates clean

# ------------------------------------------------------------------ python
# The packages pinned in pyproject.toml go into a virtual environment of the
# build, because the system python3 also sees the sign-off tool's own
# packages, which an install there would replace.
$(VENV)/ready: pyproject.toml
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	  print("\n".join(project["dependencies"] + project["optional-dependencies"]["test"]))' \
	  > $(VENV)/requirements.txt
	$(PYTHON) -m pip install --no-cache-dir -q --disable-pip-version-check -r $(VENV)/requirements.txt
	touch $@

# ------------------------------------------------------------------ top targets
all: signoff $(TABLES) $(SLICE_TABLE) $(DATASHEETS) $(SLICE_SHEET)

test: all pytest $(CHECKS) $(SLICE_CHECK) $(LIB_CHECKS)

pytest: $(NETLISTS) build/tables/cml_buf_check.csv | $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# The tables are written after the sign-off run and take every figure of a
# bench that it simulates from its logs, so that no bench runs twice. A run
# that ends in SIGNOFF PASS or OPEN exits 0 and leaves the stamp.
signoff: $(SIGNOFF_DONE)

$(SIGNOFF_DONE): $(GDS) $(LEF) $(SLICE_VIEWS) $(LIBS) $(VERILOG) $(CONFIG) signoff/jetcml.limits.toml \
  signoff/pending $(CHAR_SOURCES) $(wildcard lef/*.lef lib/*.lib verilog/*.v cells/*/*.cdl cells/*/*.v tests/faults/*)
	rm -f $@
	$(SIGNOFF) run $(CONFIG)
	touch $@

corners: $(NETLISTS) | $(VENV)/ready
	@mkdir -p build/tables
	$(foreach cell,$(CELLS) $(SLICE),$(PYTHON) -m jetcml.char $(cell) --corners $(ALL_CORNERS) --out build/tables/$(cell).csv;)

# The supply benches at a 1 ps step, against the 5 ps of CI; too slow for CI.
steps: $(TABLES) $(KIT_TABLES) | $(VENV)/ready
	$(foreach cell,$(CELLS),$(PYTHON) -m jetcml.char.crosscheck $(cell) --table build/tables/$(cell).csv \
	  --corners $(CORNERS) --out build/tables/$(cell)_check.csv --fine-step \
	  $(if $(KIT_$(cell)),--kit-table build/tables/$(KIT_$(cell)).csv);)

candidates: | $(VENV)/ready
	$(PYTHON) -m jetcml.char.candidates --out build/tables/tail_candidates.csv

views: $(LEF) $(TABLES) $(KIT_TABLES) $(CHECKS) $(DATASHEETS) $(SLICE_VIEWS) $(SLICE_TABLE) $(SLICE_CHECK) $(SLICE_SHEET) \
  $(LIBS) $(VERILOG) $(LIB_CHECKS)
	@mkdir -p lib verilog
	cp $(LEF) build/lef/$(SLICE).lef lef/
	cp $(TABLES) $(KIT_TABLES) $(CHECKS) build/tables/$(SLICE).csv $(SLICE_CHECK) $(LIB_CHECKS) tables/
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/
	cp $(DATASHEETS) $(SLICE_SHEET) build/datasheets/*.png doc/datasheets/

clean:
	rm -rf build

# ------------------------------------------------------------------ per cell
# The kit's PCell library writes a preprocessed copy of some PCell code to the
# temporary folder under a fixed name when KLayout starts, so every KLayout run
# of the flow gets a temporary folder of its own to run beside the others.
define cell_rules
build/gds/$(1).gds: cells/$(1)/$(1).rb $(wildcard template/*.rb)
	@mkdir -p build/gds
	@mkdir -p build/tmp/$(1)
	TMPDIR=$(CURDIR)/build/tmp/$(1) $(KLAYOUT) -zz -r cells/$(1)/$(1).rb -rd root=. -rd out=$$@

build/lef/$(1).lef: build/gds/$(1).gds cells/$(1)/$(1).cdl jetcml/lef.py | $(VENV)/ready
	$(PYTHON) -m jetcml.lef cell --gds $$< --cell $(1) --cdl cells/$(1)/$(1).cdl --out $$@

build/extracted/$(1).spice: build/gds/$(1).gds cells/$(1)/$(1).cdl
	$(SIGNOFF) extract $(CONFIG) $(1)

# The committed table seeds the build copy, so that corners run apart keep their rows.
build/tables/$(1).csv: build/extracted/$(1).spice $(USES_$(1):%=build/extracted/%.spice) cells/$(1)/$(1).toml $(CHAR_SOURCES) $(SIGNOFF_DONE) | $(VENV)/ready
	@mkdir -p build/tables
	@if [ -f tables/$(1).csv ] && [ ! -f $$@ ]; then cp tables/$(1).csv $$@; fi
	$(PYTHON) -m jetcml.char $(1) --corners $(CORNERS) --out $$@ --signoff-run $(SIGNOFF_RUN)

# The committed report seeds the build copy, so that its 1 ps rows are kept.
# A latch's clock-to-Q is compared with the delay in the buffer's table.
build/tables/$(1)_check.csv: build/tables/$(1).csv $(if $(USES_$(1)),build/tables/cml_buf.csv) $(CHECK_SOURCES) | $(VENV)/ready
	@if [ -f tables/$(1)_check.csv ] && [ ! -f $$@ ]; then cp tables/$(1)_check.csv $$@; fi
	$(PYTHON) -m jetcml.char.crosscheck $(1) --table $$< --corners $(CORNERS) --out $$@ \
	  --buffer-table build/tables/cml_buf.csv

build/datasheets/$(1).rst: build/tables/$(1).csv $(if $(KIT_$(1)),build/tables/$(KIT_$(1)).csv) $(SIGNOFF_DONE) | $(VENV)/ready
	@mkdir -p build/datasheets
	$(PYTHON) -m jetcml.datasheet $(1) --table $$< --out $$@ --lib-dir build/lib \
	  $(if $(KIT_$(1)),--kit-table build/tables/$(KIT_$(1)).csv)

$(if $(KIT_$(1)),build/tables/$(KIT_$(1)).csv): cells/$(1)/$(1).toml $(CHAR_SOURCES) | $(VENV)/ready
	@mkdir -p build/tables
	$(PYTHON) -m jetcml.char $(1) --kit --out $$@
endef

$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))

# ------------------------------------------------------------------ liberty
# One ngspice session for each input pair of a cell at a corner writes the
# tables of every corner's file at once.
define library_rules
$(CORNERS:%=build/lib/$(1)_%.lib) &: $(foreach cell,$(LIB_CELLS_$(1)),build/extracted/$(cell).spice \
  build/lef/$(cell).lef cells/$(cell)/$(cell).toml) $(CHAR_SOURCES) | $(VENV)/ready
	@mkdir -p build/lib
	$(PYTHON) -m jetcml.char.libchar $(1) --corners $(CORNERS) --out build/lib

build/tables/$(1)_liberty_check.csv: $(CORNERS:%=build/lib/$(1)_%.lib) $(LIB_CELLS_$(1):%=build/tables/%.csv) $(CHECK_SOURCES) | $(VENV)/ready
	$(PYTHON) -m jetcml.char.libcheck $(1) --corners $(CORNERS) --lib-dir build/lib --out $$@

$(foreach cell,$(LIB_CELLS_$(1)),$(eval $(call verilog_rule,$(cell),$(1))))
endef

define verilog_rule
build/verilog/$(1).v: cells/$(1)/$(1).v $(CORNERS:%=build/lib/$(2)_%.lib) | $(VENV)/ready
	$(PYTHON) -m jetcml.char.specify $(1) --model cells/$(1)/$(1).v \
	  --libs $(CORNERS:%=build/lib/$(2)_%.lib) --typical $(2)_tt --out $$@
endef

$(foreach lib,$(LIBRARIES),$(eval $(call library_rules,$(lib))))

# ------------------------------------------------------------------ slice
build/gds/$(SLICE).gds: cells/$(SLICE)/$(SLICE).rb $(GDS) $(wildcard template/*.rb)
	@mkdir -p build/tmp/$(SLICE)
	TMPDIR=$(CURDIR)/build/tmp/$(SLICE) $(KLAYOUT) -zz -r $< -rd root=. -rd gds=build/gds -rd out=$@

build/lef/$(SLICE).lef: build/gds/$(SLICE).gds cells/$(SLICE)/$(SLICE).cdl jetcml/lef.py | $(VENV)/ready
	$(PYTHON) -m jetcml.lef cell --block --gds $< --cell $(SLICE) --cdl cells/$(SLICE)/$(SLICE).cdl --out $@

build/extracted/$(SLICE).spice: build/gds/$(SLICE).gds cells/$(SLICE)/$(SLICE).cdl
	$(SIGNOFF) extract $(CONFIG) $(SLICE)

$(SLICE_TABLE): build/extracted/$(SLICE).spice build/extracted/cml_buf.spice cells/$(SLICE)/$(SLICE).toml $(CHAR_SOURCES) $(SIGNOFF_DONE) | $(VENV)/ready
	@mkdir -p build/tables
	@if [ -f tables/$(SLICE).csv ] && [ ! -f $@ ]; then cp tables/$(SLICE).csv $@; fi
	$(PYTHON) -m jetcml.char $(SLICE) --corners $(CORNERS) --out $@ --signoff-run $(SIGNOFF_RUN)

# The least margin of the slice against its cell's own bench at the slice's current,
# and its currents and bias voltages against unit tails and the table of cml_bias.
$(SLICE_CHECK): build/tables/$(SLICE).csv build/tables/cml_bias.csv $(NETLISTS) $(CHECK_SOURCES) | $(VENV)/ready
	$(PYTHON) -m jetcml.char.crosscheck $(SLICE) --table $< --corners $(CORNERS) --out $@ \
	  --bias-table build/tables/cml_bias.csv

# The page takes the table that the sign-off run's logs give, and that run's report.
$(SLICE_SHEET): $(SLICE_SHEET_INPUTS) $(SIGNOFF_DONE) | $(VENV)/ready
	@mkdir -p build/datasheets
	$(PYTHON) -m jetcml.datasheet $(SLICE) --table $(SLICE_TABLE) --out $@

build/lef/jetcml_site.lef: jetcml/lef.py | $(VENV)/ready
	$(PYTHON) -m jetcml.lef site --out $@
