# ------------------------------------------------------------------------------------------
# layout.mk   First integrator layout: GDS and its PNG
# ------------------------------------------------------------------------------------------
# Included by the project's Makefile from the project root; every setting can be overridden.

LAYOUT_BUILD ?= build/layout
LAYOUT_GDS   ?= $(LAYOUT_BUILD)/bomaz_int1.gds
LAYOUT_PNG   ?= $(LAYOUT_BUILD)/bomaz_int1.png

# Python with the klayout module; the kit's PCells write their .pyc files under build/.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_ENV     := PYTHONPYCACHEPREFIX=$(abspath $(LAYOUT_BUILD)/pycache)

.PHONY: layout layout-png layout-clean

$(LAYOUT_GDS): layout/bomaz_int1.py
	@mkdir -p $(dir $@)
	$(LAYOUT_ENV) $(KLAYOUT_PYTHON) layout/bomaz_int1.py $@

layout: $(LAYOUT_GDS)

$(LAYOUT_PNG): $(LAYOUT_GDS) layout/plot_int1.py
	$(LAYOUT_ENV) $(KLAYOUT_PYTHON) layout/plot_int1.py $(LAYOUT_GDS) $@

layout-png: $(LAYOUT_PNG)

layout-clean:
	rm -rf $(LAYOUT_BUILD)
