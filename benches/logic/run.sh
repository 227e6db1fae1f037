#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh   logic bench and reset test of the sequencer, Icarus
# ----------------------------------------------------------------------------
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work" || exit 1
work=$(cd "$work" && pwd)
cd "$root" || exit 1

bench=benches/logic
status=0

# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------
# Tool output stays in the work folder, because every "name = value" line on
# stdout is read as a figure.
simulate() {
    top=$1
    shift
    rm -f "$work/$top.vvp" "$work/$top.log"
    if ! iverilog -g2012 -s "$top" -o "$work/$top.vvp" "$@" > "$work/$top.build.log" 2>&1; then
        echo "run.sh: $top does not compile, see $work/$top.build.log" >&2
        return 1
    fi
    if ! vvp -n "$work/$top.vvp" > "$work/$top.log"; then
        echo "run.sh: $top did not finish, see $work/$top.log" >&2
        return 1
    fi
}

# value of one "name = N" line, which must appear exactly once
figure() {
    lines=$(grep -E "^$2 = [0-9]+\$" "$work/$1.log")
    if [ "$(printf '%s\n' "$lines" | grep -c .)" -ne 1 ]; then
        echo "run.sh: $1 printed no single $2 line, see $work/$1.log" >&2
        return 1
    fi
    printf '%s\n' "${lines##* }"
}

logic_ok=1
if simulate selkie_logic_tb $bench/selkie_logic_tb.sv $bench/selkie_seq_check.sv \
        rtl/selkie_seq.sv model/selkie_model.sv; then
    logic_failures=$(figure selkie_logic_tb failures) || logic_ok=0
else
    logic_ok=0
fi

reset_ok=1
if simulate selkie_reset_tb $bench/selkie_reset_tb.sv $bench/selkie_seq_check.sv \
        rtl/selkie_seq.sv; then
    sequence_failures=$(figure selkie_reset_tb sequence_failures) || reset_ok=0
    unknown_outputs=$(figure selkie_reset_tb unknown_outputs) || reset_ok=0
else
    reset_ok=0
fi

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# Sequence errors after a reset release are added to the logic bench's
# failures, so that figure is printed only when both runs finished.
if [ $logic_ok -eq 1 ] && [ $reset_ok -eq 1 ]; then
    echo "failures = $((logic_failures + sequence_failures))"
else
    status=1
fi

if [ $reset_ok -eq 1 ]; then
    echo "unknown_outputs = $unknown_outputs"
else
    status=1
fi

exit $status
