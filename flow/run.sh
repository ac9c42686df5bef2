#!/usr/bin/env bash
# The flow bench (SAITH architecture, section 6): rtl/saith_seq.sv through the kit's stock
# OpenROAD-flow-scripts on sky130hd (flow/config.mk, flow/constraint.sdc), repaired at the
# slow and fast corners together, then timed from the final database with one corner loaded
# at a time (flow/timing.tcl), 5% derate. Prints
#   setup_slack_ns = X     worse of slow and fast       (row flow_setup)
#   hold_slack_ns = X      worse of slow and fast       (row flow_hold)
#   route_violations = N   the detailed router's report (row flow_violations)
# The flow's `make lvs` fails as installed (its deck cannot read a resistor of the cells' CDL)
# and is not run; signoff runs DRC and LVS. Works in $SIGNOFF_DIR (build/flow by hand), on
# NUM_CORES cores (default 2); exits non-zero if a step fails or a figure cannot be read.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
work=$out/orfs
: "${PDK_ROOT:?PDK_ROOT is not set}"
: "${FLOW_HOME:?FLOW_HOME is not set}"
export TMPDIR=/tmp                 # Yosys's abc hangs where TMPDIR is long
export NUM_CORES=${NUM_CORES:-2}

rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" finish > "$out/flow.log" 2>&1; then
    tail -n 40 "$out/flow.log" >&2
    echo "flow: the OpenROAD flow failed (log: $out/flow.log)" >&2
    exit 1
fi
echo "flow: OpenROAD flow done in $((SECONDS - start)) s"

results=$work/results/sky130hd/saith_seq/base
reports=$work/reports/sky130hd/saith_seq/base
for f in "$results/6_final.odb" "$results/6_final.spef"; do
    [ -s "$f" ] || { echo "flow: no $f" >&2; exit 1; }
done

# Detailed-route violations: the router's report lists each one under a "violation type"
# line (an empty report is none); its log's last count must agree.
drc=$reports/5_route_drc.rpt
[ -f "$drc" ] || { echo "flow: no router report $drc" >&2; exit 1; }
violations=$(grep -c '^ *violation type' "$drc" || true)
logged=$(grep -E 'Number of violations = [0-9]+' "$work/logs/sky130hd/saith_seq/base/5_2_route.log" \
         | tail -n 1 | sed -E 's/.*= ([0-9]+).*/\1/')
[ -n "$logged" ] || { echo "flow: no violation count in the router's log" >&2; exit 1; }
if [ "$logged" != "$violations" ]; then
    echo "flow: the router's log ends with $logged violations, its report lists $violations" >&2
    if [ "$logged" -gt "$violations" ]; then violations=$logged; fi
fi

# number LOG NAME: the one number printed as "NAME = X" in LOG, or exit 1.
number() {
    local value
    value=$(grep -E "^$2 = -?[0-9]+(\.[0-9]+)?$" "$1" | sed -E 's/.* = //') || true
    if [ "$(printf '%s\n' "$value" | grep -c .)" -ne 1 ]; then
        echo "flow: no single '$2 = X' line in $1" >&2
        exit 1
    fi
    printf '%s\n' "$value"
}

lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
setups=(); holds=()
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95; do
    name=${corner%%:*}
    log=$out/timing_$name.log
    if ! SAITH_ODB=$results/6_final.odb SAITH_SPEF=$results/6_final.spef \
         SAITH_SDC=$root/flow/constraint.sdc SAITH_LIB=$lib/sky130_fd_sc_hd__${corner#*:}.lib \
         openroad -exit -no_init -threads 1 "$root/flow/timing.tcl" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "flow: timing at $name failed" >&2
        exit 1
    fi
    if grep -qE '^\[ERROR|^Error' "$log"; then
        grep -E '^\[ERROR|^Error' "$log" >&2
        exit 1
    fi
    setup=$(number "$log" corner_setup_ns)
    hold=$(number "$log" corner_hold_ns)
    echo "flow: $name (${corner#*:}): setup slack $setup ns, hold slack $hold ns"
    setups+=("$setup"); holds+=("$hold")
done

worse() { printf '%s\n' "$@" | sort -g | head -n 1; }
echo "setup_slack_ns = $(worse "${setups[@]}")"
echo "hold_slack_ns = $(worse "${holds[@]}")"
echo "route_violations = $violations"
