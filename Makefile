# ----------------------------------------------------------------------------------------------
# Makefile             Bomaz: simulation, tests, sign-off, layout
# ----------------------------------------------------------------------------------------------
PYTHON    ?= python3
SIGNOFF   ?= signoff
CONFIG    ?= signoff/bomaz.toml
CONFIGS   := $(filter-out %.limits.toml signoff/scratch_%,$(wildcard signoff/*.toml))
CROSSINGS ?= crossings/bomaz_crossings.toml
XCORNERS  ?= ff_lowv_hot ss_bcs_cold ff_wcs_hot sf_lowv_hot fs_lowv_hot
XBENCHES  ?= gain pm linearity offset powerdown model agreement

include mk/seq.mk
include mk/layout.mk
include mk/doc.mk
include mk/dec.mk

SIM_DIR := build/signoff/bomaz.sim.modulator/spec/modulator/tt

.PHONY: sim test pytest signoff crossings

# ---- the README's two commands ---------------------------------------------------------------
sim: seq-netlist layout
	$(SIGNOFF) sim $(CONFIG) modulator --corner tt
	$(PYTHON) benches/plot_modulator.py $(SIM_DIR)/modulator.dat build/sim/modulator_tt.png

test: pytest seq-test dec-lint signoff

pytest:
	$(PYTHON) -m pytest -q

# Every configuration in signoff/ side by side, each one's output printed whole when all have
# ended; any failure fails the target.
LOGS := build/logs

signoff: seq-netlist layout
	@mkdir -p $(LOGS)
	@for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	    ( $(SIGNOFF) run $$c > $(LOGS)/$$n.log 2>&1; echo $$? > $(LOGS)/$$n.status ) & done; wait; \
	status=0; for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "==== signoff run $$c"; \
	    cat $(LOGS)/$$n.log; [ "$$(cat $(LOGS)/$$n.status)" = 0 ] || status=1; done; exit $$status

# ---- crossings, outside CI -------------------------------------------------------------------
# One bench and corner a run, two at a time; each run's figures land in build/crossings/. The
# model and agreement benches start several ngspice runs each, one thread apiece.
crossings: seq-netlist layout
	@mkdir -p build/crossings
	@for b in $(XBENCHES); do for c in $(XCORNERS); do echo "$$b $$c"; done; done | \
	    xargs -P 2 -n 2 sh -c '$(SIGNOFF) sim $(CROSSINGS) $$0 --corner $$1 --samples 0 \
	        --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1; \
	        echo "$$0 $$1 exit $$?"'

# ---- transistor spectrum, outside CI ---------------------------------------------------------
# The three corners side by side, one thread each; each run's figures land in build/spectrum/.
SPECTRUM ?= spectrum/bomaz_spectrum.toml

.PHONY: spectrum
spectrum: seq-netlist layout
	@mkdir -p build/spectrum
	@for c in tt slow fast; do echo $$c; done | \
	    xargs -P 3 -n 1 sh -c '$(SIGNOFF) sim $(SPECTRUM) spectrum --corner $$0 --samples 0 \
	        --out build/spectrum/$$0 > build/spectrum/$$0.log 2>&1; echo "spectrum $$0 exit $$?"'

# ---- power-down pulse and overload, outside CI -----------------------------------------------
# tt, slow and fast, two at a time, one thread each; each run's figures land in build/pdpulse/
# or build/overload/.
LONGRUNS ?= longruns/bomaz_longruns.toml
LCORNERS ?= tt slow fast

.PHONY: pdpulse overload
pdpulse overload: seq-netlist layout
	@mkdir -p build/$@
	@for c in $(LCORNERS); do echo $$c; done | \
	    xargs -P 2 -n 1 sh -c '$(SIGNOFF) sim $(LONGRUNS) $@ --corner $$0 --samples 0 \
	        --out build/$@/$$0 > build/$@/$$0.log 2>&1; echo "$@ $$0 exit $$?"'
