#!/usr/bin/env bash
# stock OpenROAD flow of clkgen on sky130hd, then its route and timing figures
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")/flow
export FLOW_WORK=$work
export TMPDIR=/tmp

for tool in yosys openroad make; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not installed"; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "error: no stock flow at FLOW_HOME (${FLOW_HOME:-unset})"; exit 1; }

rm -rf "$work"
mkdir -p "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" \
  > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; echo "error: the flow failed"; exit 1; }

openroad -exit -no_init "$root/flow/figures.tcl" > "$work/figures.log" 2>&1 \
  || { cat "$work/figures.log"; echo "error: no figures from the routed design"; exit 1; }
cat "$work/figures.log"
for name in violations worst_slack_ns derate_pct; do
  grep -Eq "^$name = -?[0-9.]+$" "$work/figures.log" || { echo "error: no $name line"; exit 1; }
done
