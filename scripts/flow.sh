#!/bin/sh
set -eu

OUTDIR=${1:-${SIGNOFF_DIR:-}}
if [ -z "$OUTDIR" ]; then
    echo "usage: sh scripts/flow.sh OUTDIR (or set SIGNOFF_DIR)" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make openroad yosys klayout python3; do
    command -v "$tool" >/dev/null || { echo "flow: missing tool $tool" >&2; exit 1; }
done

ROOT=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$OUTDIR"
OUTDIR=$(cd "$OUTDIR" && pwd)
CONFIG=$ROOT/flow/sequencer/config.mk
RESULTS=$OUTDIR/results/sky130hd/sequencer/base
LIBERTY=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

require() {
    for file in "$@"; do
        [ -s "$file" ] || { echo "flow: missing $file" >&2; exit 1; }
    done
}

# STOCK FLOW
rm -rf "$OUTDIR/results" "$OUTDIR/logs" "$OUTDIR/reports" "$OUTDIR/objects"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$CONFIG" WORK_HOME="$OUTDIR" NUM_CORES=2 finish \
        > "$OUTDIR/flow.log" 2>&1; then
    tail -n 40 "$OUTDIR/flow.log" >&2
    echo "flow: the stock flow failed, see $OUTDIR/flow.log" >&2
    exit 1
fi
require "$RESULTS/1_2_yosys.v" "$RESULTS/6_final.odb" "$RESULTS/6_final.gds" "$RESULTS/6_final.spef" \
    "$OUTDIR/logs/sky130hd/sequencer/base/5_2_route.log"

# TIMING, ONE CORNER AT A TIME
REPORT=$OUTDIR/sta.rpt
rm -f "$REPORT"
for corner in slow fast; do
    case $corner in
        slow) liberty=$LIBERTY/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) liberty=$LIBERTY/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    if ! STA_CORNER=$corner STA_LIBERTY=$liberty STA_ODB=$RESULTS/6_final.odb \
            STA_SPEF=$RESULTS/6_final.spef STA_SDC=$ROOT/flow/sequencer/constraint.sdc STA_REPORT=$REPORT \
            openroad -no_init -no_splash -threads 2 -exit "$ROOT/scripts/flow_sta.tcl" \
            > "$OUTDIR/sta_$corner.log" 2>&1; then
        tail -n 20 "$OUTDIR/sta_$corner.log" >&2
        echo "flow: timing at $corner failed" >&2
        exit 1
    fi
done
require "$REPORT"

# SUMMARY
cd "$ROOT"
python3 -m stedra.flow_report "$OUTDIR"
