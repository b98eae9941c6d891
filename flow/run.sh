#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow, then timed at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}
if [ -z "$work" ]; then
    echo "flow: give a work folder or set SIGNOFF_DIR" >&2
    exit 1
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: the OpenROAD flow is not in \$FLOW_HOME" >&2
    exit 1
fi
for tool in openroad yosys python3; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done

# Place and route
# The flow's make runs in the work folder, because OpenRCX leaves a file in the current one,
# and without the flags of any make above it, which would reach the flow's variables.
unset MAKEFLAGS MFLAGS MAKELEVEL
orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" SEQ_ROOT="$root" \
        WORK_HOME="$work" "$@"
}

platform=ihp-sg13g2
results="$work/results/$platform/banmira_seq/base"
reports="$work/reports/$platform/banmira_seq/base"
logs="$work/logs/$platform/banmira_seq/base"
cd "$work"

# make would keep results older than a changed configuration
rm -rf "$work/results" "$work/logs" "$work/objects" "$work/reports"

if ! orfs finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi

# Timing, one corner a session, with the Liberty that the flow repaired against
for corner in slow fast; do
    variable="$(echo "$corner" | tr a-z A-Z)_LIB_FILES"
    libs=$(orfs "print-$variable" | sed -n "s/^$variable: //p")
    if [ -z "$libs" ]; then
        echo "flow: the flow's configuration gives no $variable" >&2
        exit 1
    fi
    if ! SEQ_CORNER=$corner SEQ_LIBS="$libs" SEQ_ODB="$results/6_final.odb" \
            SEQ_SPEF="$results/6_final.spef" SEQ_SDC_FILE="$root/flow/constraint.sdc" \
            openroad -no_init -exit -threads 2 "$root/flow/timing.tcl" \
            > "$work/timing_$corner.log" 2>&1; then
        tail -n 20 "$work/timing_$corner.log" >&2
        echo "flow: timing at the $corner corner failed" >&2
        exit 1
    fi
done

cd "$root"
python3 flow/figures.py --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
    "$work/timing_slow.log" "$work/timing_fast.log"
