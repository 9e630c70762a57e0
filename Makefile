# SKYCID build and checks

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gds plots sim test check signoff crossings mismatch sine clean

all: gds test

gds: build/gds/int1.gds

build/gds/int1.gds: layout/int1.py
	$(KLAYOUT_PYTHON) layout/int1.py

plots: doc/int1_layout.png

doc/int1_layout.png: build/gds/int1.gds layout/render.py
	$(KLAYOUT_PYTHON) layout/render.py build/gds/int1.gds $@

sim:
	signoff sim signoff/skycid.toml dc --corner tt

test:
	$(PYTHON) -m pytest -q

signoff: gds
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

check: gds test signoff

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
crossings: gds
	@status=0; \
	signoff sim $(EXTRA) $(SHORT_BENCHES) --corner $(CROSSINGS) --at temp=-40,85 $(SCHEMATIC) -j $(JOBS) \
		--out build/extra/crossings_short || status=1; \
	signoff sim $(EXTRA) dc --corner $(CROSSINGS) --samples 0 $(SCHEMATIC) -j 3 \
		--out build/extra/crossings_dc || status=1; \
	exit $$status

# Neither bench has a row with samples, so --samples 30 adds 30 sample runs
# beside the plain ones, at each temperature.
mismatch: gds
	signoff sim $(EXTRA) loop_delay int1_loop --corner tt --at temp=-40,85 --samples 30 $(SCHEMATIC) -j $(JOBS) \
		--out build/extra/mismatch

sine: gds
	signoff sim $(EXTRA) sine --corner slow_fast_passives $(SCHEMATIC) -j 1 --out build/extra/sine

clean:
	rm -rf build .pytest_cache
