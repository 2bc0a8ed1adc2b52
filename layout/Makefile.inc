# ============================================================================
# Makefile.inc  drawn core from the kit's PCells
# ============================================================================
# $(PYTHON) needs gdstk; $(PYTHON_EXE) is the Python with the klayout module,
# which writes the kit's PCells.

PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT   ?= /opt/pdk

LAYOUT_GDS := build/gds/ermsha_opamp.gds build/gds/ermsha_amp_net.gds build/gds/ermsha_amp.gds

.PHONY: layout layout-png latchup gdstk

# A fresh machine has no gdstk.
gdstk:
	$(PYTHON) -c "import gdstk" 2>/dev/null || $(PYTHON) -m pip install --quiet gdstk==1.0.2

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/ermsha_layout.py layout/gen_devices.py spice/ermsha_opamp.sp spice/ermsha_amp_net.sp | gdstk
	PYTHON_EXE=$(PYTHON_EXE) PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/ermsha_layout.py

# LU.b part by part, which the kit's deck checks only shape by shape
latchup: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/latchup.py $(foreach gds,$(LAYOUT_GDS),$(gds) $(basename $(notdir $(gds))))

# picture of the assembly, committed under doc/img
layout-png: build/gds/ermsha_amp.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py build/gds/ermsha_amp.gds doc/img/layout.png
