#!/usr/bin/env bash
# ==============================================================================
# run.sh - divider through the stock ORFS flow
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
export PROJECT_ROOT=$PWD

update=0
case "${1:-}" in
    "") ;;
    --update) update=1 ;;
    *) echo "usage: flow/run.sh [--update]" >&2; exit 2 ;;
esac

for tool in make yosys openroad python3; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: FLOW_HOME does not hold ORFS" >&2; exit 1; }
[ -d "${PDK_ROOT:-}/ihp-sg13g2" ] || { echo "flow: the IHP SG13G2 kit is not in PDK_ROOT" >&2; exit 1; }

work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
rm -rf "$work/orfs"
mkdir -p "$work/orfs"

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
# One core keeps the detailed router's result repeatable.
export NUM_CORES=1 TMPDIR=/tmp
make -C "$FLOW_HOME" DESIGN_CONFIG="$PROJECT_ROOT/flow/config.mk" WORK_HOME="$work/orfs" finish \
    > "$work/flow.log" 2>&1 \
    || { tail -n 40 "$work/flow.log" >&2; echo "flow: ORFS failed, see $work/flow.log" >&2; exit 1; }

export RESULTS_DIR=$work/orfs/results/ihp-sg13g2/ckdiv2/base
export REPORTS_DIR=$work/orfs/reports/ihp-sg13g2/ckdiv2/base
for file in "$RESULTS_DIR/6_final.odb" "$RESULTS_DIR/6_final.v" "$RESULTS_DIR/6_final.spef"; do
    [ -s "$file" ] || { echo "flow: $file is missing" >&2; exit 1; }
done

# ------------------------------------------------------------------------------
# Timing and violations
# ------------------------------------------------------------------------------
openroad -no_init -exit flow/report.tcl > "$work/report.log" 2>&1 \
    || { tail -n 40 "$work/report.log" >&2; echo "flow: the report failed, see $work/report.log" >&2; exit 1; }

figures=()
for name in setup_slack_ns hold_slack_ns violations setup_slack_slow_ns setup_slack_fast_ns \
            hold_slack_slow_ns hold_slack_fast_ns routing_violations antenna_violations \
            electrical_violations placement_violations cell_area_um2; do
    line=$(grep -E "^$name = -?[0-9]+(\.[0-9]+)?$" "$work/report.log") \
        || { echo "flow: the report has no $name" >&2; exit 1; }
    [ "$(printf '%s\n' "$line" | wc -l)" -eq 1 ] || { echo "flow: the report has $name twice" >&2; exit 1; }
    figures+=("$line")
done

# ------------------------------------------------------------------------------
# Routed netlist
# ------------------------------------------------------------------------------
# The macro benches simulate spice/ckdiv2.sp, so it must be the netlist of
# this very run. --update writes it; otherwise a difference fails the run.
python3 -m gusring.netlist "$RESULTS_DIR/6_final.v" "$RESULTS_DIR/6_final.spef" "$work/ckdiv2.sp" \
    --pins "ck rstb q" >&2
if [ "$update" = 1 ]; then
    cp "$work/ckdiv2.sp" spice/ckdiv2.sp
    echo "flow: spice/ckdiv2.sp written" >&2
elif ! diff -u spice/ckdiv2.sp "$work/ckdiv2.sp" >&2; then
    echo "flow: spice/ckdiv2.sp is not the routed netlist of this run; run make flow" >&2
    exit 1
fi

printf '%s\n' "${figures[@]}"
