#!/usr/bin/env bash
# SAR logic through the stock OpenROAD flow on ihp-sg13g2, then its figures
# Usage: flow/run.sh [RUN_FOLDER], by default the bench's $SIGNOFF_DIR
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
run=$(mkdir -p "${1:-${SIGNOFF_DIR:?give a run folder or set SIGNOFF_DIR}}" && cd "${1:-$SIGNOFF_DIR}" && pwd)
flow_home=${FLOW_HOME:?set FLOW_HOME to the OpenROAD flow}
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "the flow needs $tool on PATH" >&2; exit 1; }
done

# Everything the flow writes goes under the run folder, and make runs there, so that no stray file
# lands in the flow's own tree or in the project.
work=$run/orfs
rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! make -f "$flow_home/Makefile" DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
    finish > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "the flow failed, see $work/flow.log" >&2
  exit 1
fi

results=$work/results/ihp-sg13g2/sar_logic/base
logs=$work/logs/ihp-sg13g2/sar_logic/base
if ! RESULTS_DIR=$results PLATFORM_DIR=$flow_home/platforms/ihp-sg13g2 LOGIC_SDC_FILE=$project/flow/constraint.sdc \
    openroad -exit -no_init "$project/flow/report.tcl" > report.txt 2>&1; then
  tail -n 30 report.txt >&2
  echo "the timing report failed, see $work/report.txt" >&2
  exit 1
fi

cd "$project"
python3 -m acabridge.flow_report "$work/report.txt" "$logs/5_2_route.log"
