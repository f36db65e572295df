CORNER ?= tt
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test vco loop loop-full check signoff pending clean

all: check

# nothing is compiled yet: the cells are hand-written SPICE
build:
	@for cell in receiver pfd charge_pump loop_filter ring_vco phase_buffers divider bias window_comparator; do \
	    test -f spice/$$cell.spice || { echo "spice/$$cell.spice is missing"; exit 1; }; \
	done

test:
	$(PYTHON) -m pytest -q tests

vco loop:
	signoff sim signoff/traclk.toml $@ --corner $(CORNER)

# the whole transistor loop for 2 us, over an hour a corner, so outside CI
loop-full:
	signoff sim signoff/traclk.toml loop_full --corner $(CORNER)

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: build test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
