SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all typical test layout picture rules check clean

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

check: test rules
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
