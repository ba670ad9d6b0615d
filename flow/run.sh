#!/usr/bin/env bash
# Sequencer through the stock flow
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
python=${PYTHON:-$root/.venv/bin/python}
: "${SIGNOFF_DIR:?run this through signoff sim, which sets SIGNOFF_DIR}"
: "${FLOW_HOME:?FLOW_HOME is not set: OpenROAD-flow-scripts is needed}"
[[ -f $FLOW_HOME/Makefile ]] || { echo "no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }
for tool in yosys openroad klayout; do
    command -v "$tool" > /dev/null || { echo "$tool is not on PATH" >&2; exit 1; }
done
platform=$FLOW_HOME/platforms/ihp-sg13g2
work=$SIGNOFF_DIR/flow
results=$work/results/ihp-sg13g2/pelad_seq/base
export TMPDIR=/tmp

# start from an empty folder
rm -rf "$work"
mkdir -p "$work"

# run synthesis to GDS
echo "seq_flow: ORFS from RTL to GDS in $work"
start=$SECONDS
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "seq_flow: ORFS failed (log: $work/flow.log)" >&2
    exit 1
fi
echo "seq_flow: ORFS done in $((SECONDS - start)) s"

# time each corner alone
# The Liberty files are the flow's SLOW_LIB_FILES and FAST_LIB_FILES, and the RC factor scales its
# one nominal extraction corner.
for corner in slow:sg13g2_stdcell_slow_1p08V_125C:1.11 fast:sg13g2_stdcell_fast_1p32V_m40C:0.89; do
    IFS=: read -r name lib rc <<< "$corner"
    echo "seq_flow: OpenSTA at the $name corner"
    if ! RESULTS=$results STA_LIB=$platform/lib/$lib.lib STA_RC=$rc STA_SDC=$root/flow/pelad_seq.sdc \
            STA_SPEF=$work/$name.spef             RCX_RULES=$platform/rcx_patterns.rules \
            openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$name.log" 2>&1; then
        tail -n 40 "$work/sta_$name.log"
        echo "seq_flow: OpenSTA failed at the $name corner" >&2
        exit 1
    fi
done

# read the figures from the reports
"$python" "$root/flow/figures.py" "$work"
