# SKYCID build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test check signoff clean

all: test

sim:
	signoff sim signoff/skycid.toml dc --corner tt

test:
	$(PYTHON) -m pytest -q

signoff:
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

check: test signoff

clean:
	rm -rf build .pytest_cache
