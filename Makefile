# saclna build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sp noise wake standby testmode
CORNER ?= tt

.PHONY: all build results check test signoff-run pending crossings clean

all: build results

build: build/rgate.spice

build/rgate.spice: cells/saclna_core.spice saclna/rgate.py
	$(PYTHON) -m saclna.rgate --netlist cells/saclna_core.spice --instance XM1 --ends 2 --output $@

results: build
	signoff sim signoff/saclna.toml $(BENCHES) --corner $(CORNER)

test: build
	$(PYTHON) -m pytest

check: build test detector-check signoff-run pending

signoff-run: build
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config; status=$$?; \
	  echo "wall time of $$config: $$(( $$(date +%s) - start )) s"; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

-include mk/*.mk
