#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
design="${1:-sequencer}"
threads="${FLOW_THREADS:-2}"

# the sequencer keeps its first config's name and folder
if [ "$design" = sequencer ]; then
    config="$root/flow/config.mk"
    work="$root/build/flow"
    report_options=()
else
    config="$root/flow/$design.mk"
    work="$root/build/flow_$design"
    report_options=(--cells)
fi
test -f "$config" || { echo "flow: no config $config for $design" >&2; exit 1; }
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"

for tool in make openroad yosys klayout python3; do
    command -v "$tool" >/dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done
test -f "$FLOW_HOME/Makefile" || { echo "flow: no Makefile in $FLOW_HOME" >&2; exit 1; }

results="$work/results/ihp-sg13g2/$design/base"
reports="$work/reports/ihp-sg13g2/$design/base"
logs="$work/logs/ihp-sg13g2/$design/base"

# fresh run, from inside build/ so that nothing lands in the flow's own folder
rm -rf "$work"
mkdir -p "$work"
cd "$work"

run_flow() {
    # through routing, the GDS and the final report. The flow's own lvs target fails as
    # installed, so it is not run
    make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
        DESIGN_CONFIG="$config" NUM_CORES="$threads" finish \
        > "$work/flow.log" 2>&1 \
        || { echo "flow: the flow failed, see $work/flow.log" >&2; exit 1; }

    # the kit's deck, as the flow's drc target runs it, but without the global density
    # rules: those apply to the finished chip after fill and no block this small can meet them
    mkdir -p "$reports" "$logs"
    klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" \
        -rd densityRules=false -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" \
        > "$logs/6_drc.log" 2>&1 \
        || { echo "flow: DRC failed, see $logs/6_drc.log" >&2; exit 1; }
}

TIMEFORMAT="flow: %R s wall, %U s user, %S s system on $threads threads"
{ time run_flow 2>&3; } 3>&2 2> "$work/time.log"
cat "$work/time.log" >&2

cd "$root"
python3 -m rodeo_wake.flow_report "$reports" "${report_options[@]}"
