# Layout of the drawn cells: the LNA core, the detector, the test mux and the wake-up control

PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: gds layout-png

gds: $(DRAWN:%=build/gds/%.gds)

# each cell by its own script on the shared primitives
build/gds/%.gds: layout/%.py layout/draw.py
	$(PYTHON_EXE) layout/$*.py --output $@

# pictures for the documents
layout-png: $(DRAWN:%=doc/%_layout.png)

doc/saclna_core_layout.png doc/saclna_mux_layout.png doc/saclna_wake_layout.png: doc/%_layout.png: build/gds/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py --gds $< --output $@

doc/saclna_det_layout.png: build/gds/saclna_det.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py --gds $< --output $@ --width 1400 --height 660
