# SKYCID build and checks

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gds netlists plots sim test check signoff flow crossings mismatch mismatch-dc sine model-crossings clean

all: netlists test

# Drawn blocks
BLOCKS := int1 bias capdac int2 rzdac comparator clockgen

gds: $(BLOCKS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/devices.py
	$(KLAYOUT_PYTHON) layout/$*.py

# The benches simulate each drawn block from Magic's extraction with each
# device's fingers merged back into the schematic's devices, every wiring
# capacitor kept. Magic's netlists come from a configuration outside
# signoff/, since signoff refuses to extract a cell whose merged netlist is
# still missing.
netlists: $(BLOCKS:%=build/merged/%.spice)

build/extracted/%.spice: build/gds/%.gds spice/%.spice extra/magic.toml
	signoff extract extra/magic.toml $*

build/merged/%.spice: build/extracted/%.spice spice/%.spice layout/merge_fingers.py
	@mkdir -p $(@D)
	$(PYTHON) layout/merge_fingers.py $* spice/$*.spice build/extracted/$*.spice $@

.SECONDARY: $(BLOCKS:%=build/gds/%.gds) $(BLOCKS:%=build/extracted/%.spice)

# The model's plots take tt's block parameters and the sndr row from the
# last signoff run of signoff/skycid.toml.
SIGNOFF_OUT := build/signoff/skycid
MODEL_PARAMETERS ?= $(SIGNOFF_OUT)/spec/model/tt/parameters.txt
VALUES ?= $(SIGNOFF_OUT)/spec/values.csv

plots: $(BLOCKS:%=doc/%_layout.png) $(MODEL_PARAMETERS) $(VALUES)
	$(PYTHON) -m skycid.plots $(MODEL_PARAMETERS) $(VALUES) doc

# Without a signoff run to read, the plots start one (about 20 minutes on 8 cores)
$(VALUES): | netlists
	signoff run signoff/skycid.toml

$(MODEL_PARAMETERS): | $(VALUES)

# Layout pictures, 600 pixels wide but int1's
LAYOUT_PIXELS = $(if $(filter int1,$*),900,600)
doc/%_layout.png: build/gds/%.gds layout/render.py
	$(KLAYOUT_PYTHON) layout/render.py $< $@ $(LAYOUT_PIXELS)

sim: netlists
	signoff sim signoff/skycid.toml dc --corner tt

test:
	$(PYTHON) -m pytest -q

# The decimator through the stock OpenROAD flow, as the decimator_flow bench runs it
flow:
	$(PYTHON) flow/run.py

signoff: netlists
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

check: netlists test signoff

# Runs outside CI, from extra/crossings.toml. Each command gets its own
# folder, since runs of one configuration and bench share the default one.
EXTRA := extra/crossings.toml
CROSSINGS := fast_low_supply,slow_fast_passives,fast_slow_passives
SHORT_BENCHES := loop_delay int1_loop int1_noise int2_loop bias_startup
JOBS ?= 4
# int1 runs as its extracted layout; SCHEMATIC=--schematic runs its schematic.
SCHEMATIC ?=

# dc runs once per crossing at the corner's own temperature. --samples 0
# keeps the mismatch row of dc from running at the crossings too.
crossings: netlists
	@status=0; \
	signoff sim $(EXTRA) $(SHORT_BENCHES) --corner $(CROSSINGS) --at temp=-40,85 $(SCHEMATIC) -j $(JOBS) \
		--out build/extra/crossings_short || status=1; \
	signoff sim $(EXTRA) dc --corner $(CROSSINGS) --samples 0 $(SCHEMATIC) -j 3 \
		--out build/extra/crossings_dc || status=1; \
	exit $$status

# Neither bench has a row with samples, so --samples 30 adds 30 sample runs
# beside the plain ones, at each temperature.
mismatch: netlists
	signoff sim $(EXTRA) loop_delay int1_loop --corner tt --at temp=-40,85 --samples 30 $(SCHEMATIC) -j $(JOBS) \
		--out build/extra/mismatch

# 30 mismatch samples of dc at tt, beside its plain run
mismatch-dc: netlists
	signoff sim $(EXTRA) dc --corner tt --samples 30 $(SCHEMATIC) -j $(JOBS) --out build/extra/mismatch_dc

sine: netlists
	signoff sim $(EXTRA) sine --corner slow_fast_passives $(SCHEMATIC) -j 1 --out build/extra/sine

# The model bench at the crossings (outside CI)
model-crossings: netlists
	signoff sim $(EXTRA) model --corner $(CROSSINGS) -j 3 --out build/extra/model_crossings

# The sine bench's rough SNDR on 32 model records of its length, with the
# block parameters of slow_fast_passives from model-crossings (outside CI)
.PHONY: sine-spread
sine-spread:
	$(PYTHON) extra/sine_record_spread.py build/extra/model_crossings/spec/model/slow_fast_passives/parameters.txt -40

clean:
	rm -rf build .pytest_cache

# How far the model's seed means move for one unit in the last printed digit
# of each block parameter (outside CI); MODEL_PARAMETERS names the run
.PHONY: model-sensitivity
model-sensitivity: $(MODEL_PARAMETERS)
	$(PYTHON) extra/model_sensitivity.py $(MODEL_PARAMETERS)

# The model's peak SNDR with one block parameter changed at a time, at the
# three corners of the last signoff run (outside CI)
.PHONY: peak-sndr-attempts
CORNER_PARAMETERS = $(SIGNOFF_OUT)/spec/model/$(1)/parameters.txt
peak-sndr-attempts: $(MODEL_PARAMETERS)
	$(PYTHON) extra/peak_sndr_attempts.py tt=27:$(call CORNER_PARAMETERS,tt) \
		slow_cold=-40:$(call CORNER_PARAMETERS,slow_cold) fast_hot=85:$(call CORNER_PARAMETERS,fast_hot)
