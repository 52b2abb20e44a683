# ----------------------------------------------------------------------------------------------
# doc.mk               Datasheet plots and the macro's area
# ----------------------------------------------------------------------------------------------
MODEL_RUNS ?= build/signoff/bomaz/spec/model
DOC_DIR    ?= doc

.PHONY: datasheet-plots area

# The model bench's runs at tt, slow and fast come from signoff run signoff/bomaz.toml.
datasheet-plots:
	$(PYTHON) doc/plot_model.py $(MODEL_RUNS) --out $(DOC_DIR)

area: layout seq-netlist
	$(KLAYOUT_PYTHON) doc/area_estimate.py --gds $(LAYOUT_GDS) --seq $(SEQ_CELL) \
	    --lef $(SEQ_STDCELL)/lef/sg13g2_stdcell.lef
