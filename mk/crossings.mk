# Crossings, outside CI

.PHONY: crossings

# run every bench at the crossings and record it, failures too
crossings: build
	-signoff run crossings/saclna_crossings.toml
	$(PYTHON) -m saclna.crossings
