#!/usr/bin/env bash
# ----------------------------------------------------------------------------------------------
# block_flow.sh        Logic block place and route, timing, violations
# ----------------------------------------------------------------------------------------------
set -euo pipefail

block=${1:?usage: block_flow.sh seq|dec [OUTPUT_FOLDER]}
shift
source "$(dirname "${BASH_SOURCE[0]}")/run_folder.sh"

# cores for the stock flow
case $block in
    seq) cores=4 ;;
    dec) cores=2 ;;
    *)   echo "block_flow: no logic block '$block'" >&2; exit 2 ;;
esac
top=bomaz_$block

libs=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
work=$out/orfs
results=$work/results/ihp-sg13g2/$top/base
logs=$work/logs/ihp-sg13g2/$top/base

fail() {
    echo "block_flow ($block): $*" >&2
    exit 1
}

# figure NAME LOG: the one value printed as "NAME = number" in LOG
figure() {
    local lines
    lines=$(grep -E "^$1 = " "$2" || true)
    [[ $(wc -l <<< "$lines") -eq 1 && $lines =~ ^$1\ =\ (-?[0-9]+(\.[0-9]+)?)$ ]] ||
        fail "no single number for $1 in $2"
    echo "${BASH_REMATCH[1]}"
}

# ---- stock flow ------------------------------------------------------------------------------
# A fresh work folder every run, so that a changed source is never hidden by make's time stamps.
rm -rf "$work"
start=$SECONDS
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/$block/orfs/config.mk" WORK_HOME="$work" \
    NUM_CORES=$cores finish > "$out/flow.log" 2>&1 ||
    { tail -n 30 "$out/flow.log" >&2; fail "flow failed"; }
flow_seconds=$(( SECONDS - start ))
for file in 6_final.v 6_final.spef 6_final.odb; do
    [[ -s $results/$file ]] || fail "missing $results/$file"
done

# ---- timing, one corner at a time ------------------------------------------------------------
declare -A setup hold
for corner in slow fast; do
    case $corner in
        slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    BLOCK_LIB=$lib BLOCK_TOP=$top BLOCK_NETLIST=$results/6_final.v \
        BLOCK_SPEF=$results/6_final.spef BLOCK_SDC=$root/flow/$block/orfs/constraint.sdc \
        sta -no_init -no_splash -exit flow/block_sta.tcl > "$out/sta_$corner.log" 2>&1 ||
        { tail -n 20 "$out/sta_$corner.log" >&2; fail "sta failed at the $corner corner"; }
    setup[$corner]=$(figure setup_slack_ns "$out/sta_$corner.log")
    hold[$corner]=$(figure hold_slack_ns "$out/sta_$corner.log")
done

# ---- power at tt, vectorless, where the block has a power script -----------------------------
power=""
if [[ -f flow/$block/power.tcl ]]; then
    BLOCK_LIB=$libs/sg13g2_stdcell_typ_1p20V_25C.lib BLOCK_TOP=$top \
        BLOCK_NETLIST=$results/6_final.v BLOCK_SPEF=$results/6_final.spef \
        BLOCK_SDC=$root/flow/$block/orfs/constraint.sdc \
        sta -no_init -no_splash -exit flow/$block/power.tcl > "$out/power_tt.log" 2>&1 ||
        { tail -n 20 "$out/power_tt.log" >&2; fail "power failed at tt"; }
    power=$(figure power_uw "$out/power_tt.log")
fi

# ---- violations ------------------------------------------------------------------------------
# Detailed routing prints its count after every pass; the last one stands.
drc=$(grep -E 'DRT-0199\]  +Number of violations = [0-9]+\.' "$logs/5_2_route.log" | tail -n 1 |
    sed -E 's/.*= ([0-9]+)\./\1/' || true)
[[ $drc =~ ^[0-9]+$ ]] || fail "no violation count in $logs/5_2_route.log"

BLOCK_ODB=$results/6_final.odb openroad -no_init -no_splash -exit flow/block_route_checks.tcl \
    > "$out/route_checks.log" 2>&1 ||
    { tail -n 20 "$out/route_checks.log" >&2; fail "route checks failed"; }
antenna=$(figure antenna_nets "$out/route_checks.log")
unrouted=$(figure unrouted_nets "$out/route_checks.log")

# ---- figures ---------------------------------------------------------------------------------
echo "flow run time: $flow_seconds s"
for corner in slow fast; do
    echo "$corner corner"
    echo "setup_slack_ns = ${setup[$corner]}"
    echo "hold_slack_ns = ${hold[$corner]}"
done
echo "drc_violations = $drc"
echo "antenna_violations = $antenna"
echo "unrouted_nets = $unrouted"
echo "violations = $(( drc + antenna + unrouted ))"
[[ -z $power ]] || echo "power_tt_uw = $power"
