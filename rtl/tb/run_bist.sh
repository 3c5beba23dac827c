#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."
out=${SIGNOFF_DIR:-build/bist}
mkdir -p "$out"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
for file in model/params/tt.svh model/lazel_sram_model.sv; do
    [ -f "$file" ] || { echo "missing $file" >&2; exit 1; }
done

# BUILD
iverilog -g2012 -Wall -Wno-timescale -o "$out/bist_tb.vvp" \
    model/params/tt.svh model/lazel_sram_model.sv rtl/lazel_bist.sv rtl/tb/lazel_bist_tb.sv
iverilog -g2012 -Wall -Wno-timescale -o "$out/reset_tb.vvp" rtl/lazel_bist.sv rtl/tb/lazel_bist_reset_tb.sv

# RUN
# Each bench must print its figure exactly once; a bench that stops early prints none.
run() {
    local bench=$1 figure=$2
    vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1 || { echo "$bench stopped, see $out/$bench.log" >&2; exit 1; }
    local lines
    lines=$(grep -E "^$figure = [0-9]+$" "$out/$bench.log" || true)
    [ "$(printf '%s' "$lines" | grep -c .)" -eq 1 ] || { echo "$bench printed no single $figure, see $out/$bench.log" >&2; exit 1; }
    grep -E '^FAIL|^unknown output bits' "$out/$bench.log" || true
    echo "$lines"
}
run bist_tb failures
run reset_tb unknown_outputs
