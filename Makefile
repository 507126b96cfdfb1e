# ==============================================================================
# Makefile    build, characterise and sign off the jetcml library
# ==============================================================================

CELLS    := cml_buf
CORNERS  := tt ss
ALL_CORNERS := tt ss ff sf fs
PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/jetcml.toml
KLAYOUT  ?= klayout

export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export OMP_NUM_THREADS := 1

GDS        := $(CELLS:%=build/gds/%.gds)
LEF        := $(CELLS:%=build/lef/%.lef) build/lef/jetcml_site.lef
NETLISTS   := $(CELLS:%=build/extracted/%.spice)
TABLES     := $(CELLS:%=build/tables/%.csv)
CHECKS     := $(CELLS:%=build/tables/%_check.csv)
DATASHEETS := $(CELLS:%=build/datasheets/%.rst)

.PHONY: all test pytest signoff views corners clean

# ------------------------------------------------------------------ top targets
all: signoff $(DATASHEETS)

test: all pytest $(CHECKS)

pytest: $(NETLISTS)
	$(PYTHON) -m pytest -q tests

signoff: $(GDS) $(LEF) $(TABLES)
	$(SIGNOFF) run $(CONFIG)

corners: $(NETLISTS)
	@mkdir -p build/tables
	$(foreach cell,$(CELLS),$(PYTHON) -m jetcml.char $(cell) --corners $(ALL_CORNERS) --out build/tables/$(cell).csv;)

views: $(LEF) $(TABLES) $(CHECKS) $(DATASHEETS)
	cp $(LEF) lef/
	cp $(TABLES) $(CHECKS) tables/
	cp $(DATASHEETS) build/datasheets/*.png doc/datasheets/

clean:
	rm -rf build

# ------------------------------------------------------------------ per cell
define cell_rules
build/gds/$(1).gds: cells/$(1)/$(1).rb template/jetcml.rb
	@mkdir -p build/gds
	$(KLAYOUT) -zz -r cells/$(1)/$(1).rb -rd root=. -rd out=$$@

build/lef/$(1).lef: build/gds/$(1).gds cells/$(1)/$(1).cdl jetcml/lef.py
	$(PYTHON) -m jetcml.lef cell --gds $$< --cell $(1) --cdl cells/$(1)/$(1).cdl --out $$@

build/extracted/$(1).spice: build/gds/$(1).gds cells/$(1)/$(1).cdl
	$(SIGNOFF) extract $(CONFIG) $(1)

# The committed table seeds the build copy, so that corners run apart keep their rows.
build/tables/$(1).csv: build/extracted/$(1).spice $(wildcard benches/*.sp) jetcml/char/__init__.py
	@mkdir -p build/tables
	@if [ -f tables/$(1).csv ] && [ ! -f $$@ ]; then cp tables/$(1).csv $$@; fi
	$(PYTHON) -m jetcml.char $(1) --corners $(CORNERS) --out $$@

build/tables/$(1)_check.csv: build/tables/$(1).csv
	$(PYTHON) -m jetcml.char.crosscheck $(1) --table $$< --corners $(CORNERS) --out $$@

build/datasheets/$(1).rst: build/tables/$(1).csv signoff
	@mkdir -p build/datasheets
	$(PYTHON) -m jetcml.datasheet $(1) --table $$< --out $$@
endef

$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))

build/lef/jetcml_site.lef: jetcml/lef.py
	$(PYTHON) -m jetcml.lef site --out $@
