#!/usr/bin/env bash
# Controller benches in Icarus

set -euo pipefail
cd "$(dirname "$0")/.."
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

# compile and run each bench
for bench in pa_ctrl_tb pa_ctrl_reset_tb; do
    echo "logic_sim: compiling tb/$bench.sv" >&2
    iverilog -g2012 -o "$out/$bench.vvp" "tb/$bench.sv" rtl/pa_ctrl.sv 2> "$out/$bench.compile.log" || {
        cat "$out/$bench.compile.log" >&2
        exit 1
    }
    echo "logic_sim: running $bench" >&2
    vvp -n "$out/$bench.vvp" > "$out/$bench.log"
    grep -v '^[a-z_]* = ' "$out/$bench.log" >&2 || true
done

# print the figures, and fail when one is missing
failures=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$out/pa_ctrl_tb.log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' "$out/pa_ctrl_reset_tb.log")
slack=$(sed -n 's/^ready_slack_ns = \([-0-9.]*\)$/\1/p' "$out/pa_ctrl_tb.log")
if [ -z "$failures" ] || [ -z "$unknown" ]; then
    echo "logic_sim: a bench ended without its figure" >&2
    exit 1
fi
echo "failures = $failures"
echo "unknown_outputs = $unknown"
[ -n "$slack" ] && echo "model_ready_slack_ns = $slack"
exit 0
