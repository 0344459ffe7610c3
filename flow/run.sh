#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"

export TMPDIR=/tmp
orfs=(make -f "$FLOW_HOME/Makefile" --no-print-directory
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      NUM_CORES=2 OR_SEED=11)

# FRESH RUN
# The flow's own rules do not see a changed configuration, so every run starts clean.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
cd "$work"

if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

logs=$work/logs/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base
results=$work/results/ihp-sg13g2/sequencer/base

# SYNTHESIS BRANCH
if ! grep -Eq "^cold_limit = [0-9]+ in the SYNTHESIS branch$" "$logs/1_1_yosys_canonicalize.log"; then
    echo "run.sh: no constant cold_limit in the synthesis log" >&2
    exit 1
fi

# DERATES KEPT IN THE FINAL SDC
for edge in early late; do
    if ! grep -Eq "^set_timing_derate -$edge (0\.95|1\.05)0*$" "$results/6_final.sdc"; then
        echo "run.sh: the $edge derate is missing from $results/6_final.sdc" >&2
        exit 1
    fi
done

# SIGN-OFF TIMING
# The flow's run target pipes through tee and hides the exit code, so only the summary counts.
rm -f "$reports/7_timing.rpt"
"${orfs[@]}" run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=7_timing > /dev/null 2>&1 || true

python3 "$root/tools/flow_figures.py" --timing "$reports/7_timing.rpt" \
    --route "$logs/5_2_route.log" --corners slow fast
