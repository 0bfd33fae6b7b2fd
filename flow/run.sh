#!/bin/sh
set -eu

FLOW_DIR=$(cd "$(dirname "$0")" && pwd)
PROJECT_DIR=$(dirname "$FLOW_DIR")
WORK_HOME=$PROJECT_DIR/build/flow
NUM_CORES=${NUM_CORES:-2}
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
export FLOW_HOME PDK_ROOT

VARIANT=sky130hd/sq_logic/base
RESULTS=$WORK_HOME/results/$VARIANT
REPORTS=$WORK_HOME/reports/$VARIANT
LIB_DIR=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# FRESH RUN
# ORFS does not see a change to config.mk or post_cts.tcl, so every run starts
# clean. Its make runs in the work folder, never in FLOW_HOME, because a few
# steps write into the current folder.
for folder in logs objects reports results; do
    rm -rf "$WORK_HOME/$folder/$VARIANT"
done
mkdir -p "$WORK_HOME"
cd "$WORK_HOME"
started=$(date +%s)

# STOCK FLOW TO THE FINAL REPORT
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make --file="$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$FLOW_DIR/config.mk" WORK_HOME="$WORK_HOME" NUM_CORES="$NUM_CORES" \
    "$WORK_HOME/logs/$VARIANT/6_report.log"

# ONE CORNER A SESSION
for corner in slow fast; do
    case $corner in
        slow) liberty=$LIB_DIR/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) liberty=$LIB_DIR/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    SQ_CORNER=$corner SQ_LIBERTY=$liberty SQ_RESULTS=$RESULTS SQ_SDC=$FLOW_DIR/sq_logic.sdc \
        openroad -no_init -no_splash -threads 1 -exit "$FLOW_DIR/corner.tcl" > "$REPORTS/sta_$corner.rpt.part"
    mv "$REPORTS/sta_$corner.rpt.part" "$REPORTS/sta_$corner.rpt"
done

echo "flow: $(( ($(date +%s) - started) / 60 )) min on $NUM_CORES threads"
