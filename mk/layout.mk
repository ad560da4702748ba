# Layout of the drawn cells: the LNA core and the test mux

PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: gds layout-png

gds: build/gds/saclna_core.gds build/gds/saclna_mux.gds

build/gds/saclna_core.gds: layout/saclna_core.py layout/draw.py
	$(PYTHON_EXE) layout/saclna_core.py --output $@

build/gds/saclna_mux.gds: layout/saclna_mux.py layout/draw.py
	$(PYTHON_EXE) layout/saclna_mux.py --output $@

# pictures for the documents
layout-png: doc/saclna_core_layout.png doc/saclna_mux_layout.png

doc/saclna_core_layout.png: build/gds/saclna_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py --gds $< --output $@

doc/saclna_mux_layout.png: build/gds/saclna_mux.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py --gds $< --output $@
