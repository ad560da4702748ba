# saclna build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sp noise wake standby testmode strong
CORNER ?= tt

.PHONY: all build results check test gate-term-check signoff-run pending clean

all: build results

build: build/rgate.spice

build/rgate.spice: build/gds/saclna_core.gds saclna/rgate.py
	$(PYTHON) -m saclna.rgate --gds build/gds/saclna_core.gds --cell saclna_core --output $@

# every finger of the drawn M1 must be strapped at both gate ends
gate-term-check: build/gds/saclna_core.gds
	$(PYTHON) -m saclna.rgate --gds build/gds/saclna_core.gds --cell saclna_core --require-both-ends

results: build
	signoff sim signoff/saclna.toml $(BENCHES) --corner $(CORNER)

test: build
	$(PYTHON) -m pytest

check: build test detector-check gate-term-check rules signoff-run pending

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
