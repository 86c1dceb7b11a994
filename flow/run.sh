#!/usr/bin/env bash
# ============================================================================
# run.sh  Stock ORFS flow of column_ctrl and its figures
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
stage=sky130hd/column_ctrl/base
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"

# ---------------------------------------------------------------- flow
# One thread, because the flow runs beside the column benches, which set the
# wall time of CI, so a second thread would only add CPU time.
TIMEFORMAT='%U %S %R'
if ! { time make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
         NUM_CORES=1 finish >"$work/flow.log" 2>&1; } 2>"$work/time.txt"; then
  tail -n 30 "$work/flow.log" >&2
  echo "run.sh: the ORFS flow of column_ctrl failed, see $work/flow.log" >&2
  exit 1
fi

read -r user system wall <"$work/time.txt"
cpu=$(awk -v user="$user" -v kernel="$system" 'BEGIN { printf "%.1f", user + kernel }')
echo "cpu_s = $cpu" >"$work/../cpu.txt"
echo "run.sh: ORFS took $cpu s of CPU and $wall s of wall time" >&2

# ---------------------------------------------------------------- figures
python3 "$root/scripts/flow_figures.py" "$work/reports/$stage" "$work/logs/$stage"
