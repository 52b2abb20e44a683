# Bomaz: the two commands (README) and the sequencer's targets.
#   make sim    the modulator at the typical corner: density, data-valid clock, power, and a PNG
#   make test   pytest, the sequencer's RTL tests, and the whole sign-off run
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  ?= signoff/bomaz.toml

include mk/seq.mk

SIM_DIR := build/signoff/bomaz.sim.modulator/spec/modulator/tt

.PHONY: sim test pytest signoff

sim: seq-netlist
	$(SIGNOFF) sim $(CONFIG) modulator --corner tt
	$(PYTHON) benches/plot_modulator.py $(SIM_DIR)/modulator.dat build/sim/modulator_tt.png

test: pytest seq-test signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: seq-netlist
	$(SIGNOFF) run $(CONFIG)
