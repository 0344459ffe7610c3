#!/bin/sh
set -u

model=${SYLTRA_MODEL:-model/syltra_model.sv}   # another model file for a trial run
build=${SIGNOFF_DIR:-build/tb}
case $model in /*) ;; *) model=$PWD/$model ;; esac
case $build in /*) ;; *) build=$PWD/$build ;; esac
cd "$(dirname "$0")/.." || exit 1

if [ ! -f "$model" ]; then
    echo "run.sh: no model at $model" >&2
    exit 1
fi
mkdir -p "$build" || exit 1

# COMPILE, RUN AND FIND THE FIGURE
run() {
    top=$1
    figure=$2
    log=$build/$top.log
    if ! iverilog -g2012 -o "$build/$top.vvp" -s "$top" rtl/sequencer.sv "$model" "tb/$top.sv" \
            > "$build/$top.compile.log" 2>&1; then
        cat "$build/$top.compile.log" >&2
        echo "run.sh: $top does not compile" >&2
        return 1
    fi
    if ! vvp -n "$build/$top.vvp" > "$log" 2>&1; then
        cat "$log" >&2
        echo "run.sh: $top stopped with an error" >&2
        return 1
    fi
    if [ "$(grep -c -E "^$figure = [0-9]+\$" "$log")" != 1 ]; then
        cat "$log" >&2
        echo "run.sh: $top printed no single $figure line" >&2
        return 1
    fi
    last=$(grep -E '^[A-Za-z_][A-Za-z0-9_.]* = ' "$log" | tail -n 1)
    case $last in
        "$figure = "*) ;;
        *)
            echo "run.sh: the last figure of $top is not $figure" >&2
            return 1
            ;;
    esac
}

run sequencer_tb failures || exit 1
run reset_test unknown_outputs || exit 1

# the figures only once both runs are complete
cat "$build/sequencer_tb.log" "$build/reset_test.log"
