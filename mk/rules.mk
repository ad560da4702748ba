# Own layout rule check

.PHONY: rules

# LU.b and the wide-line metal spacing on each drawn cell
rules: build/gds/saclna_core.gds build/gds/saclna_mux.gds
	$(PYTHON) layout/rules.py build/gds/saclna_core.gds --cell saclna_core
	$(PYTHON) layout/rules.py build/gds/saclna_mux.gds --cell saclna_mux
