# Detector constant

.PHONY: detector-constant detector-check

# measure K at tt 27 C and write it
detector-constant: build
	$(PYTHON) -m saclna.detector --write --file benches/detector_k.spice

# fail when the committed constant no longer belongs to the circuit
detector-check: build
	$(PYTHON) -m saclna.detector --check --file benches/detector_k.spice
