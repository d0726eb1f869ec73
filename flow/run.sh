#!/usr/bin/env bash
# Sequencer flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
work=$(mkdir -p "${work:-build/flow}" && cd "${work:-build/flow}" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
design=ihp-sg13g2/sequencer/base
reports=$work/reports/$design
results=$work/results/$design

# Start from an empty work folder so that no old report is read
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Run the stock flow on two threads
echo "running the flow into $work"
start=$(date +%s)
make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    FLOW_HOME="$flow_home" NUM_CORES=2 finish > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    echo "error: the flow stopped, see $work/flow.log" >&2
    exit 1
}
echo "flow finished in $(( $(date +%s) - start )) s"

# Report power at the typical corner
echo "reporting power at the typical corner"
FLOW_RESULTS=$results FLOW_REPORTS=$reports \
    TYP_LIB=$flow_home/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
    openroad -no_init -no_splash -exit -threads 1 flow/power.tcl \
    > "$reports/typical_power.log" 2>&1 || {
    tail -n 30 "$reports/typical_power.log" >&2
    echo "error: the power report failed" >&2
    exit 1
}

# Read the figures from the flow's reports
python3 -m mullion_bench.flow_reports "$reports" "$work/logs/$design"
