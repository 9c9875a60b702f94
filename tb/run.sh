#!/usr/bin/env bash
# ==============================================================================
# run.sh - divider RTL benches in Icarus
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

for tool in iverilog vvp verilator; do
    command -v "$tool" >/dev/null || { echo "tb: $tool is not installed" >&2; exit 1; }
done
work=${SIGNOFF_DIR:-build/tb}
mkdir -p "$work"

# ------------------------------------------------------------------------------
# Lint
# ------------------------------------------------------------------------------
verilator --lint-only -Wall rtl/ckdiv2.sv

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
# Each bench prints its own figure last. The figure is passed on only when the
# bench ran to its end, printed it exactly once and vvp exited cleanly.
figure() {
    local bench=$1 name=$2 log="$work/$1.log" value status=0
    rm -f "$work/$bench.vvp"
    iverilog -g2012 -Wall -Wno-timescale -o "$work/$bench.vvp" rtl/ckdiv2.sv "tb/$bench.sv" \
        || { echo "tb: $bench does not compile" >&2; return 1; }
    vvp -n "$work/$bench.vvp" > "$log" 2>&1 || status=$?
    grep -Ev "^$name = " "$log" >&2 || true
    [ "$status" -eq 0 ] || { echo "tb: $bench exited with $status" >&2; return 1; }
    value=$(grep -E "^$name = [0-9]+$" "$log") || { echo "tb: $bench printed no $name" >&2; return 1; }
    [ "$(printf '%s\n' "$value" | wc -l)" -eq 1 ] || { echo "tb: $bench printed $name more than once" >&2; return 1; }
    printf '%s\n' "$value"
}

failures=$(figure ckdiv2_tb failures) || exit 1
unknowns=$(figure ckdiv2_reset_tb unknowns) || exit 1
echo "$failures"
echo "$unknowns"
