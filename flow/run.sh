#!/usr/bin/env bash
# SAR logic through the stock OpenROAD flow on ihp-sg13g2, the logic bench on the routed netlist, and
# the power from that run's activity, then every figure
# Usage: flow/run.sh [RUN_FOLDER], by default the bench's $SIGNOFF_DIR
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
run=$(mkdir -p "${1:-${SIGNOFF_DIR:?give a run folder or set SIGNOFF_DIR}}" && cd "${1:-$SIGNOFF_DIR}" && pwd)
flow_home=${FLOW_HOME:?set FLOW_HOME to the OpenROAD flow}
for tool in make yosys openroad klayout iverilog vvp; do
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
platform=$flow_home/platforms/ihp-sg13g2
openroad_report() {
  local script=$1 out=$2
  shift 2
  if ! env RESULTS_DIR="$results" PLATFORM_DIR="$platform" LOGIC_SDC_FILE="$project/flow/constraint.sdc" "$@" \
      openroad -exit -no_init "$project/flow/$script" > "$out" 2>&1; then
    tail -n 30 "$out" >&2
    echo "OpenROAD failed on $script, see $out" >&2
    exit 1
  fi
}

openroad_report report.tcl report.txt

# The logic bench on the routed netlist, with the kit's cell models, writing the logic's activity
cd "$project"
gate_level=$work/gate_level
if ! python3 -m acabridge.logic_bench --netlist "$results/6_final.v" --vcd "$gate_level/activity.vcd" \
    "$gate_level" > "$work/gate_level.txt" 2>&1; then
  tail -n 30 "$work/gate_level.txt" >&2
  echo "the gate-level run failed, see $work/gate_level.txt" >&2
  exit 1
fi
python3 -m acabridge.flow_report windows "$gate_level/logic_bench.log" "$gate_level/activity.vcd" "$work/windows"

cd "$work"
openroad_report power.tcl power.txt POWER_WINDOWS="continuous standby" VCD_SCOPE=logic_bench/logic_core \
  VCD_FOLDER="$work/windows"

cd "$project"
python3 -m acabridge.flow_report figures "$work/report.txt" "$logs/5_2_route.log" "$gate_level/logic_bench.log" \
  "$work/power.txt"
