CORNER ?= tt
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test vco loop loop-full model logic budget ring crc isf check signoff pending clean

all: check

# the cells are hand-written SPICE; the benches compile their own copies of the model and the RTL
build:
	@for cell in receiver pfd charge_pump loop_filter ring_vco phase_buffers divider bias window_comparator; do \
	    test -f spice/$$cell.spice || { echo "spice/$$cell.spice is missing"; exit 1; }; \
	done
	@mkdir -p build/model build/rtl
	@for source in model/*.va; do \
	    openvaf $$source -o build/model/$$(basename $$source .va).osdi >build/model/openvaf.log 2>&1 \
	        || { cat build/model/openvaf.log; echo "openvaf failed on $$source"; exit 1; }; \
	done
	iverilog -g2012 -Wall -s traclk_logic -o build/rtl/traclk_logic.vvp $(filter-out rtl/traclk_logic_cosim.sv,$(wildcard rtl/*.sv))

test:
	$(PYTHON) -m pytest -q tests

vco model ring:
	signoff sim signoff/traclk.toml $@ --corner $(CORNER)

# the loop at one corner and one ratio of 12 to 16 (make loop CORNER=ff N=13); CI runs N = 16
N ?= 16

loop:
	signoff sim signoff/traclk.toml loop --corner $(CORNER) --at n=$(N)

logic:
	signoff sim signoff/traclk.toml logic --corner tt

# jitter estimate by source at the typical corner, from the model bench, with its plot
budget:
	signoff sim signoff/traclk.toml model --corner tt --out build/budget
	@grep -h "estimate" build/budget/spec/model/tt/command.log
	$(PYTHON) doc/plots/phase_noise.py build/budget/spec/model/tt/phase_noise.csv build/phase_noise.png \
	    "phase noise estimate by source, 800 MHz, tt, schematic"
	@echo "plot: build/phase_noise.png"

# receiver common-mode jitter at one corner, optionally at another temperature (make crc CORNER=ss TEMP=-40)
AT = $(if $(TEMP),--at temp=$(TEMP))

crc:
	signoff sim signoff/traclk.toml crc --corner $(CORNER) $(AT) --out build/crc

# the receiver's ISF at one corner, as a table and a plot
isf:
	rm -rf build/isf
	signoff sim signoff/traclk.toml crc --corner $(CORNER) $(AT) --out build/isf
	@run=$$(dirname $$(ls build/isf/spec/crc/*/isf.csv | head -n 1)) && cat $$run/isf.csv && \
	$(PYTHON) doc/plots/receiver_isf.py $$run build/receiver_isf.png \
	    "receiver ISF, crc bench, $(CORNER)$(if $(TEMP), at $(TEMP) C), schematic"
	@echo "plot: build/receiver_isf.png"

# the whole transistor loop from the preset, some hours a corner, so outside CI
loop-full:
	signoff sim benches/loop_full.toml loop --corner $(CORNER) --at n=$(N) --out build/loop_full

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: build test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
