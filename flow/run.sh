#!/bin/bash
# Control logic through the ORFS flow

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
cores="${FLOW_CORES:-2}"
base="ihp-sg13g2/txpll_ctrl/base"

# Check the tools
for tool in openroad yosys klayout make; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: FLOW_HOME does not hold the ORFS flow" >&2; exit 1; }
deck="$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc"
[ -f "$deck" ] || { echo "flow: the platform's DRC deck $deck is missing" >&2; exit 1; }

# Start from an empty build folder
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

echo "flow: ORFS finish for txpll_ctrl on ihp-sg13g2 in $work, $cores threads" >&2
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="$cores" \
    finish > "$work/make.log" 2>&1 &
flow_pid=$!

# Report each stage as it starts and ends
logs="$work/logs/$base"
started=" "
ended=" "
report_stages() {
    local log name
    for log in "$logs"/*.log; do
        [ -e "$log" ] || continue
        name=$(basename "$log" .log)
        name=${name%.tmp}
        if [[ "$started" != *" $name "* ]]; then
            started="$started$name "
            echo "flow: $name started at $(( $(date +%s) - start )) s" >&2
        fi
        if [[ "$ended" != *" $name "* ]] && [[ "$log" != *.tmp.log ]] && grep -q "^Elapsed time:" "$log"; then
            ended="$ended$name "
            echo "flow: $name done at $(( $(date +%s) - start )) s ($(grep -h "^Elapsed time:" "$log" | tail -n 1 | sed -E 's/^Elapsed time: ([0-9:.]+).*CPU time: user ([0-9.]+) sys ([0-9.]+).*/\1 wall, CPU \2 s user \3 s sys/'))" >&2
        fi
    done
}
while kill -0 "$flow_pid" 2>/dev/null; do
    report_stages
    sleep 5
done
report_stages

status=0
wait "$flow_pid" || status=$?
echo "flow: make exited with $status after $(( $(date +%s) - start )) s" >&2
if [ "$status" -ne 0 ]; then
    tail -n 40 "$work/make.log" >&2
    exit "$status"
fi

# Check the final layout with the platform's KLayout deck
# The density rules are left out: they bound the whole chip's density and
# each 800 um window of it, which a 305 um block inside the chip cannot meet
# or judge alone.
echo "flow: drc started at $(( $(date +%s) - start )) s" >&2
klayout -zz -rd in_gds="$work/results/$base/6_final.gds" \
    -rd report_file="$work/reports/$base/6_drc.lyrdb" \
    -rd densityRules=false \
    -r "$deck" > "$logs/6_drc.log" 2>&1
echo "flow: drc done at $(( $(date +%s) - start )) s" >&2
