#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    sequencer testbench and reset test in Icarus
# ------------------------------------------------------------------------------
# Usage: tb/run.sh [FOLDER], by default $SIGNOFF_DIR. Prints the two figures,
# or nothing and a non-zero status when a step fails.

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-}}

if [ -z "$out" ]; then
    echo "run.sh: give a folder or set SIGNOFF_DIR" >&2
    exit 2
fi
mkdir -p "$out" || exit 2

# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------
# Icarus reports a construct it cannot simulate with "sorry" and carries on,
# so such a line fails the compile as well.
simulate() {
    local top=$1 bench=$2
    if ! iverilog -g2012 -Wall -s "$top" -o "$out/$top.vvp" \
            "$root/rtl/selftest_seq.sv" "$root/tb/$bench" > "$out/$top.compile.log" 2>&1 \
        || grep -qi "sorry" "$out/$top.compile.log"; then
        cat "$out/$top.compile.log" >&2
        echo "run.sh: $top does not compile" >&2
        return 1
    fi
    if ! vvp -n "$out/$top.vvp" > "$out/$top.log" 2>&1; then
        tail -n 20 "$out/$top.log" >&2
        echo "run.sh: $top failed" >&2
        return 1
    fi
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# Exactly one line of the form "NAME = N" must stand in the log.
figure() {
    local log=$1 name=$2 lines
    lines=$(grep -E "^$name = [0-9]+\$" "$log")
    if [ -z "$lines" ] || [ "$(printf '%s\n' "$lines" | wc -l)" -ne 1 ]; then
        echo "run.sh: no single '$name = N' line in $log" >&2
        return 1
    fi
    printf '%s\n' "$lines"
}

simulate seq_tb seq_tb.sv || exit 1
simulate seq_reset_tb seq_reset_tb.sv || exit 1
failures=$(figure "$out/seq_tb.log" failures) || exit 1
unknown=$(figure "$out/seq_reset_tb.log" unknown_outputs) || exit 1

echo "$failures"
echo "$unknown"
