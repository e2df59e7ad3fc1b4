SIGNOFF ?= signoff
PYTHON ?= python3
JOBS ?= 8
SAMPLES ?= 300
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DATASHEET_BENCHES := model line psrr noise power_up dead_start

.PHONY: all typical test layout picture rules logic datasheet check clean

all: typical

typical: layout
	$(SIGNOFF) sim signoff/ennor.toml power_up --corner tt
	$(SIGNOFF) sim signoff/ennor.toml tempco --corner tt

test:
	$(PYTHON) -m pytest -q tests

layout:
	$(PYTHON) layout/ennor.py

picture: layout
	klayout -zz -r layout/picture.py -rd gds=build/gds/ennor.gds -rd png=doc/ennor_layout.png

rules: layout
	$(PYTHON) layout/rules.py build/gds/ennor.gds --top ennor

logic: build/logic/ennor_ctrl_cosim.vvp

build/logic/ennor_ctrl_cosim.vvp: benches/ennor_ctrl_cosim.sv rtl/ennor_ctrl.sv rtl/ennor_ctrl_clock_gate.sv
	mkdir -p build/logic
	iverilog -g2012 -s ennor_ctrl_cosim -o $@ $^

# signoff sim also exits with 1 when a row misses its limit, as model_tracking does at fast,
# so only a higher status stops here, and plots.py refuses a run that failed
datasheet: layout
	@for bench in $(DATASHEET_BENCHES); do \
		echo "signoff sim $$bench"; \
		$(SIGNOFF) sim signoff/ennor.toml $$bench --corner tt,slow,fast --out build/datasheet/$$bench -j $(JOBS); \
		status=$$?; [ $$status -le 1 ] || exit $$status; \
	done
	$(SIGNOFF) sim signoff/ennor.toml mismatch --corner tt --samples $(SAMPLES) --out build/datasheet/mismatch -j $(JOBS); \
		status=$$?; [ $$status -le 1 ] || exit $$status
	$(PYTHON) doc/plots.py

check: test rules logic
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
