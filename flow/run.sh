#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"

export TMPDIR=/tmp
blocks=(sequencer_core sequencer_always_on)
orfs() {
    make -f "$FLOW_HOME/Makefile" --no-print-directory \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" BLOCK="$1" \
        NUM_CORES=2 OR_SEED=11 "${@:2}"
}

# FRESH RUN
# The flow's own rules do not see a changed configuration, so every run starts clean.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
cd "$work"

# BLOCKS
# Both blocks run at once, each with its own log.
pids=()
for block in "${blocks[@]}"; do
    orfs "$block" finish > "$work/$block.log" 2>&1 &
    pids+=($!)
done
failed=0
for index in "${!blocks[@]}"; do
    if ! wait "${pids[$index]}"; then
        tail -n 40 "$work/${blocks[$index]}.log" >&2
        echo "run.sh: the flow failed on ${blocks[$index]}, see $work/${blocks[$index]}.log" >&2
        failed=1
    fi
done
[ "$failed" = 0 ] || exit 1

logs() { echo "$work/logs/ihp-sg13g2/$1/base"; }
reports() { echo "$work/reports/ihp-sg13g2/$1/base"; }
results() { echo "$work/results/ihp-sg13g2/$1/base"; }

# SYNTHESIS BRANCH
if ! grep -Eq "^cold_limit = [0-9]+ in the SYNTHESIS branch$" "$(logs sequencer_core)/1_1_yosys_canonicalize.log"; then
    echo "run.sh: no constant cold_limit in the synthesis log" >&2
    exit 1
fi

# DERATES KEPT IN THE FINAL SDC
for block in "${blocks[@]}"; do
    for edge in early late; do
        if ! grep -Eq "^set_timing_derate -$edge (0\.95|1\.05)0*$" "$(results "$block")/6_final.sdc"; then
            echo "run.sh: the $edge derate is missing from $(results "$block")/6_final.sdc" >&2
            exit 1
        fi
    done
done

# SIGN-OFF TIMING
# Each block on its own, then both joined under the top level with their parasitics. The flow's
# run target pipes through tee and hides the exit code, so only the summaries count.
for block in "${blocks[@]}"; do
    rm -f "$(reports "$block")/7_timing.rpt"
    orfs "$block" run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=7_timing > /dev/null 2>&1 || true
done

# The top level is the RTL's own, with the two blocks left as boxes. The static timer reads no
# parameters on an instance, and the blocks' netlists have none, so they are dropped.
mkdir -p "$work/top"
rm -f "$work/top/timing.rpt"
yosys -q -l "$work/top/yosys.log" -p "read_slang -D SYNTHESIS $root/rtl/sequencer.sv --top sequencer \
    --blackboxed-module sequencer_core --blackboxed-module sequencer_always_on; \
    hierarchy -top sequencer; opt_clean; write_verilog -noattr -selected $work/top/sequencer_params.v" \
    > /dev/null 2>&1 || { echo "run.sh: no top-level netlist, see $work/top/yosys.log" >&2; exit 1; }
python3 -c 'import re, sys; text = open(sys.argv[1]).read(); \
    open(sys.argv[2], "w").write(re.sub(r"#\(\s*(\.\w+\([^()]*\)\s*,?\s*)*\)\s*", "", text))' \
    "$work/top/sequencer_params.v" "$work/top/sequencer.v"
TOP_WORK="$work/top" CORE_RESULTS="$(results sequencer_core)" ON_RESULTS="$(results sequencer_always_on)" \
    SDC="$root/flow/sequencer.sdc" PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2" \
    sta -no_init -no_splash -exit "$root/flow/top_timing.tcl" > "$work/top/sta.log" 2>&1 || true

python3 "$root/tools/flow_figures.py" \
    --timing "$(reports sequencer_core)/7_timing.rpt" "$(reports sequencer_always_on)/7_timing.rpt" "$work/top/timing.rpt" \
    --route "$(logs sequencer_core)/5_2_route.log" "$(logs sequencer_always_on)/5_2_route.log" \
    --corners slow fast
