# Own layout rule check

.PHONY: rules

# LU.b and the wide-line metal spacing on each drawn cell
rules: $(DRAWN:%=build/gds/%.gds)
	@for cell in $(DRAWN); do \
	  $(PYTHON) layout/rules.py build/gds/$$cell.gds --cell $$cell || exit 1; \
	done
