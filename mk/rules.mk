# Own layout rule check

.PHONY: rules

# LU.b and the wide-line metal spacing on the drawn core
rules: build/gds/saclna_core.gds
	$(PYTHON) layout/rules.py build/gds/saclna_core.gds --cell saclna_core
