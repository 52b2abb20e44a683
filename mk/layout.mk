# ----------------------------------------------------------------------------------------------
# layout.mk            First integrator's layout and its picture
# ----------------------------------------------------------------------------------------------
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LAYOUT_GDS     := build/layout/bomaz_int1.gds
LAYOUT_PNG     := build/layout/bomaz_int1.png

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

# PYTHONPYCACHEPREFIX keeps the kit's PCell library free of .pyc files.
$(LAYOUT_GDS): layout/bomaz_int1.py
	@mkdir -p $(dir $@)
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(KLAYOUT_PYTHON) layout/bomaz_int1.py $@

layout-png: $(LAYOUT_PNG)

$(LAYOUT_PNG): $(LAYOUT_GDS) layout/plot_int1.py
	$(KLAYOUT_PYTHON) layout/plot_int1.py $< $@
