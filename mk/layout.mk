# Layout of the LNA core

PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: gds layout-png

gds: build/gds/saclna_core.gds

build/gds/saclna_core.gds: layout/saclna_core.py layout/draw.py
	$(PYTHON_EXE) layout/saclna_core.py --output $@

# picture for the documents
layout-png: doc/saclna_core_layout.png

doc/saclna_core_layout.png: build/gds/saclna_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py --gds $< --output $@
