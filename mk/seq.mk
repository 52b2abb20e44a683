# ----------------------------------------------------------------------------------------------
# seq.mk               Sequencer tests, synthesis and SPICE cell
# ----------------------------------------------------------------------------------------------
SEQ_RTL         ?= rtl/bomaz_seq.sv
SEQ_TB          ?= rtl/tests/bomaz_seq_tb.sv
SEQ_TB_TOP      ?= bomaz_seq_tb
SEQ_BUILD       ?= build/seq
SEQ_CELL        ?= build/cells/bomaz_seq.spice
SEQ_STDCELL     ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_LIB         ?= $(SEQ_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_SPICE_CELLS ?= $(SEQ_STDCELL)/spice/sg13g2_stdcell.spice
SEQ_VLOG_CELLS  ?= $(SEQ_STDCELL)/verilog/sg13g2_stdcell.v $(SEQ_STDCELL)/verilog/sg13g2_udp.v
SEQ_BENCH_DIR   ?= $(SEQ_BUILD)/bench
SEQ_FLOW_DIR    ?= $(SEQ_BUILD)/flow

# Tools from PATH (the new Icarus and Verilator, not /usr/bin's).
IVERILOG  ?= iverilog
VVP       ?= vvp
VERILATOR ?= verilator
YOSYS     ?= yosys
PYTHON    ?= python3

SEQ_VL_DIR := $(SEQ_BUILD)/verilator
SEQ_VL_BIN := $(SEQ_VL_DIR)/V$(SEQ_TB_TOP)
SEQ_VVP    := $(SEQ_BUILD)/icarus/$(SEQ_TB_TOP).vvp
SEQ_JSON   := $(SEQ_BUILD)/bomaz_seq.json
SEQ_GATE_V := $(SEQ_BUILD)/bomaz_seq.v
SEQ_GVVP   := $(SEQ_BUILD)/gate/$(SEQ_TB_TOP).vvp

.PHONY: seq-test seq-lint seq-test-icarus seq-test-verilator seq-test-gate seq-synth seq-netlist \
        seq-bench seq-flow seq-clean

seq-test: seq-lint seq-test-icarus seq-test-verilator seq-test-gate

seq-lint:
	$(VERILATOR) --lint-only -Wall $(SEQ_RTL)

# The testbench carries the timescale; the RTL, compiled after it, inherits it.
$(SEQ_VVP): $(SEQ_TB) $(SEQ_RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s $(SEQ_TB_TOP) -o $@ $(SEQ_TB) $(SEQ_RTL)

seq-test-icarus: $(SEQ_VVP)
	$(VVP) -n $(SEQ_VVP)

$(SEQ_VL_BIN): $(SEQ_TB) $(SEQ_RTL)
	@mkdir -p $(SEQ_VL_DIR)
	$(VERILATOR) --binary --timing --no-sched-zero-delay --timescale 1ns/1ps --build-jobs 1 \
	    --top-module $(SEQ_TB_TOP) -Mdir $(SEQ_VL_DIR) $(SEQ_TB) $(SEQ_RTL)

seq-test-verilator: $(SEQ_VL_BIN)
	$(SEQ_VL_BIN) +verilator+quiet

# The kit's cell models draw "sorry: ifnone ..." notes from Icarus (specify paths, unused here):
# they go to a log, shown only if the compile fails.
$(SEQ_GVVP): $(SEQ_TB) $(SEQ_GATE_V)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wno-timescale -DSEQ_GATE -s $(SEQ_TB_TOP) -o $@ $(SEQ_TB) $(SEQ_GATE_V) \
	    $(SEQ_VLOG_CELLS) 2> $(dir $@)iverilog.log || { cat $(dir $@)iverilog.log; exit 1; }

seq-test-gate: $(SEQ_GVVP)
	$(VVP) -n $(SEQ_GVVP)

$(SEQ_GATE_V): $(SEQ_JSON)

$(SEQ_JSON): $(SEQ_RTL) flow/seq/synth.tcl
	@mkdir -p $(SEQ_BUILD)
	TMPDIR=/tmp SEQ_RTL=$(SEQ_RTL) SEQ_OUT=$(SEQ_BUILD) SEQ_LIB=$(SEQ_LIB) \
	    $(YOSYS) -q -l $(SEQ_BUILD)/yosys.log -c flow/seq/synth.tcl

seq-synth: $(SEQ_JSON)

$(SEQ_CELL): $(SEQ_JSON) flow/seq/netlist.py
	$(PYTHON) flow/seq/netlist.py $(SEQ_JSON) $@ --cells $(SEQ_SPICE_CELLS) \
	    --source $(SEQ_RTL) --source flow/seq/synth.tcl --source flow/seq/netlist.py \
	    --command "make seq-netlist"

seq-netlist: $(SEQ_CELL)

# ---- sign-off benches seq and seq_flow, outside signoff --------------------------------------
# The scripts write into SIGNOFF_DIR whenever it is set, so it is cleared here.
seq-bench:
	@mkdir -p $(SEQ_BENCH_DIR)
	env -u SIGNOFF_DIR bash flow/seq/seq_bench.sh $(SEQ_BENCH_DIR) > $(SEQ_BENCH_DIR)/figures.txt; \
	    status=$$?; cat $(SEQ_BENCH_DIR)/figures.txt; \
	    [ $$status -eq 0 ] && grep -qx 'failures = 0' $(SEQ_BENCH_DIR)/figures.txt

seq-flow:
	@mkdir -p $(SEQ_FLOW_DIR)
	env -u SIGNOFF_DIR bash flow/block_flow.sh seq $(SEQ_FLOW_DIR)

seq-clean:
	rm -rf $(SEQ_BUILD) $(SEQ_CELL)
