# Own layout rule check

.PHONY: rules

# LU.b and the wide-line metal spacing on the drawn cells
rules: build/gds/saclna_core.gds build/gds/saclna_det.gds
	$(PYTHON) layout/rules.py build/gds/saclna_core.gds --cell saclna_core
	$(PYTHON) layout/rules.py build/gds/saclna_det.gds --cell saclna_det
