# saclna build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sp noise wake standby testmode strong
# the cells drawn by scripts in layout/
DRAWN := saclna_core saclna_det saclna_mux saclna_wake
CORNER ?= tt

.PHONY: all build results check test gate-term-check det-match-check model-check signoff-run pending clean

all: build results

build: build/rgate.spice $(DRAWN:%=build/gds/%.gds)

build/rgate.spice: build/gds/saclna_core.gds saclna/rgate.py
	$(PYTHON) -m saclna.rgate --gds build/gds/saclna_core.gds --cell saclna_core --output $@

# the model's equations on a committed fit at tt give the transistors' gain of that fit
model-check:
	$(PYTHON) -m model.check

# every finger of the drawn M1 must be strapped at both gate ends
gate-term-check: build/gds/saclna_core.gds
	$(PYTHON) -m saclna.rgate --gds build/gds/saclna_core.gds --cell saclna_core --require-both-ends

# the detector's squarer and load must be drawn as a matched pair: one orientation, one W and L,
# one row interleaved or common-centroid, dummy fingers at both ends
det-match-check: build/gds/saclna_det.gds
	$(PYTHON) -m saclna.match --gds build/gds/saclna_det.gds --cell saclna_det

results: build
	signoff sim signoff/saclna.toml $(BENCHES) --corner $(CORNER)

test: build
	$(PYTHON) -m pytest

# The checks run side by side: pytest and the detector constant's single testmode run each take one
# core while the sign-off runs its benches on the rest; each target's output is printed whole when
# it ends, and any failure fails the check
check: build
	$(MAKE) --no-print-directory -j 6 --output-sync=target test detector-check gate-term-check det-match-check model-check rules signoff-run
	@$(MAKE) --no-print-directory pending

# one target a configuration, so that under make -j the drawn cells' short sign-offs run beside
# the whole macro's; each prints its wall time
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-run-%)
.PHONY: $(SIGNOFF_RUNS)

signoff-run: $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-run-%: build
	@start=$$(date +%s); \
	signoff run signoff/$*.toml; status=$$?; \
	echo "wall time of signoff/$*.toml: $$(( $$(date +%s) - start )) s"; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

-include mk/*.mk
