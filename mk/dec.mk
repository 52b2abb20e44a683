# ----------------------------------------------------------------------------------------------
# dec.mk               Decimation filter: taps, bitstream, bench, flow, plots
# ----------------------------------------------------------------------------------------------
DEC_BUILD     ?= build/dec
DEC_BENCH_DIR ?= $(DEC_BUILD)/bench
DEC_FLOW_DIR  ?= $(DEC_BUILD)/flow
DEC_MODEL_DIR ?= $(DEC_BUILD)/model

.PHONY: dec-lint dec-taps dec-cases dec-bench dec-flow dec-plots

dec-lint:
	$(VERILATOR) --lint-only -Wall rtl/bomaz_dec.sv

# The FIR's design writes its taps into the RTL and the reference.
dec-taps:
	$(PYTHON) flow/dec/fir_design.py

# The bench's bitstream: the model bench at tt, then the model on that run's block decks.
dec-cases: seq-netlist layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out $(DEC_MODEL_DIR)
	$(PYTHON) tests/cases/make_dec_cases.py $(DEC_MODEL_DIR)/spec/model/tt

# ---- sign-off benches dec and dec_flow, outside signoff --------------------------------------
# The scripts write into SIGNOFF_DIR whenever it is set, so it is cleared here.
dec-bench:
	@mkdir -p $(DEC_BENCH_DIR)
	env -u SIGNOFF_DIR $(PYTHON) flow/dec/dec_bench.py $(DEC_BENCH_DIR) \
	    > $(DEC_BENCH_DIR)/figures.txt; \
	    status=$$?; cat $(DEC_BENCH_DIR)/figures.txt; \
	    [ $$status -eq 0 ] && grep -qx 'failures = 0' $(DEC_BENCH_DIR)/figures.txt

dec-flow:
	@mkdir -p $(DEC_FLOW_DIR)
	env -u SIGNOFF_DIR bash flow/block_flow.sh dec $(DEC_FLOW_DIR)

# The quantised filter's response, and the PCM's spectrum from the bench's run.
dec-plots:
	$(PYTHON) doc/plot_dec.py --spectrum $(DEC_BENCH_DIR)/dec_spectrum.json --out $(DOC_DIR)
