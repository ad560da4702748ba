# Layout of the LNA core and the detector

PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: gds layout-png

gds: build/gds/saclna_core.gds build/gds/saclna_det.gds

build/gds/saclna_core.gds: layout/saclna_core.py layout/draw.py
	$(PYTHON_EXE) layout/saclna_core.py --output $@

build/gds/saclna_det.gds: layout/saclna_det.py layout/draw.py
	$(PYTHON_EXE) layout/saclna_det.py --output $@

# pictures for the documents
layout-png: doc/saclna_core_layout.png doc/saclna_det_layout.png

doc/saclna_core_layout.png: build/gds/saclna_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py --gds $< --output $@

doc/saclna_det_layout.png: build/gds/saclna_det.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py --gds $< --output $@ --width 1400 --height 660
