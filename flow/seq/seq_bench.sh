#!/usr/bin/env bash
# ----------------------------------------------------------------------------------------------
# seq_bench.sh         Sequencer logic bench: RTL and gates
# ----------------------------------------------------------------------------------------------
set -euo pipefail

source "$(dirname "${BASH_SOURCE[0]}")/../run_folder.sh"

stdcell=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
cells=("$stdcell/verilog/sg13g2_stdcell.v" "$stdcell/verilog/sg13g2_udp.v")
rtl=$root/rtl/bomaz_seq.sv
bench=$root/rtl/tests/bomaz_seq_tb.sv
reset=$root/rtl/tests/bomaz_seq_reset_tb.sv
gates=$out/synth/bomaz_seq.v

parts=()
declare -A failures
broken=0

# ---- tally -----------------------------------------------------------------------------------
# A run counts its failing checks from its own summary line ("N passed, M failed"). A run that
# did not build, has no summary, checked nothing, or exited non-zero with no failure counts one
# failure and makes the script exit non-zero.
tally() {
    local part=$1 log=$2 status=$3 summary=""
    parts+=("$part")
    summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1 || true)
    if [[ $summary =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]]; then
        local passed=${BASH_REMATCH[1]} failed=${BASH_REMATCH[2]}
        if (( passed + failed > 0 )) && { (( failed > 0 )) || (( status == 0 )); }; then
            failures[$part]=$failed
            (( failed == 0 )) || grep -m 20 '^FAIL' "$log" >&2 || true
            return
        fi
    fi
    echo "$part: no valid summary (exit $status), see $log" >&2
    tail -n 20 "$log" >&2 || true
    failures[$part]=1
    broken=1
}

# not_built PART LOG: the part's build failed
not_built() {
    local part=$1 log=$2
    parts+=("$part")
    echo "$part: build failed, see $log" >&2
    tail -n 20 "$log" >&2 || true
    failures[$part]=1
    broken=1
}

# run PART LOG COMMAND...: run a simulation and tally it
run() {
    local part=$1 log=$2 status=0
    shift 2
    "$@" > "$log" 2>&1 || status=$?
    tally "$part" "$log" "$status"
}

# ---- Icarus, RTL -----------------------------------------------------------------------------
mkdir -p "$out/icarus" "$out/reset"
if iverilog -g2012 -Wall -Wno-timescale -s bomaz_seq_tb -o "$out/icarus/tb.vvp" \
        "$bench" "$rtl" > "$out/icarus/build.log" 2>&1; then
    run icarus "$out/icarus/run.log" vvp -n "$out/icarus/tb.vvp"
else
    not_built icarus "$out/icarus/build.log"
fi

if iverilog -g2012 -Wall -Wno-timescale -s bomaz_seq_reset_tb -o "$out/reset/tb.vvp" \
        "$reset" "$rtl" > "$out/reset/build.log" 2>&1; then
    run reset "$out/reset/run.log" vvp -n "$out/reset/tb.vvp"
else
    not_built reset "$out/reset/build.log"
fi

# ---- Verilator, RTL --------------------------------------------------------------------------
mkdir -p "$out/verilator"
if verilator --binary --timing --no-sched-zero-delay --timescale 1ns/1ps --build-jobs 1 \
        --top-module bomaz_seq_tb -Mdir "$out/verilator" "$bench" "$rtl" \
        > "$out/verilator/build.log" 2>&1; then
    run verilator "$out/verilator/run.log" "$out/verilator/Vbomaz_seq_tb" +verilator+quiet
else
    not_built verilator "$out/verilator/build.log"
fi

# ---- Icarus, gate netlist --------------------------------------------------------------------
# The kit's cell models draw "sorry: ifnone" notes from Icarus; they stay in the build logs.
mkdir -p "$out/synth" "$out/gate" "$out/gate_reset"
if TMPDIR=/tmp SEQ_RTL=$rtl SEQ_OUT=$out/synth \
        SEQ_LIB=$stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
        yosys -q -l "$out/synth/yosys.log" -c flow/seq/synth.tcl > "$out/synth/build.log" 2>&1 \
        && [[ -s $gates ]]; then
    if iverilog -g2012 -Wno-timescale -DSEQ_GATE -s bomaz_seq_tb -o "$out/gate/tb.vvp" \
            "$bench" "$gates" "${cells[@]}" > "$out/gate/build.log" 2>&1; then
        run gate "$out/gate/run.log" vvp -n "$out/gate/tb.vvp"
    else
        not_built gate "$out/gate/build.log"
    fi
    if iverilog -g2012 -Wno-timescale -s bomaz_seq_reset_tb -o "$out/gate_reset/tb.vvp" \
            "$reset" "$gates" "${cells[@]}" > "$out/gate_reset/build.log" 2>&1; then
        run gate_reset "$out/gate_reset/run.log" vvp -n "$out/gate_reset/tb.vvp"
    else
        not_built gate_reset "$out/gate_reset/build.log"
    fi
else
    not_built gate "$out/synth/build.log"
    not_built gate_reset "$out/synth/build.log"
fi

# ---- figures ---------------------------------------------------------------------------------
total=0
for part in "${parts[@]}"; do
    echo "${part}_failures = ${failures[$part]}"
    total=$(( total + ${failures[$part]} ))
done
echo "failures = $total"
exit $broken
