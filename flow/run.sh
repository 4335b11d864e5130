#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:-$root/build/flow}")
export FLOW_HOME=${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}
# Two threads on any machine, because the router took the same CPU time at one thread and
# at two, and other benches share the machine.
export NUM_CORES=${NUM_CORES:-2}
config=$root/flow/config.mk
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config")

# a fresh run, since the flow's make does not see a changed configuration
mkdir -p "$out"
cd "$out"
rm -rf logs objects reports results sta

"${orfs[@]}" finish

# routed design at each corner alone, and power at the typical corner
libraries() { "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p"; }
export BUNSYNC_RESULTS=$out/results/asap7/bunsync_ctrl/base
export BUNSYNC_SDC=$root/flow/bunsync_ctrl.sdc
mkdir -p "$out/sta"
for corner in slow fast typical; do
  case $corner in
    slow) variable=WC_NLDM_LIB_FILES ;;
    fast) variable=BC_NLDM_LIB_FILES ;;
    typical) variable=TC_NLDM_LIB_FILES ;;
  esac
  BUNSYNC_CORNER=$corner BUNSYNC_LIBERTY=$(libraries $variable) \
    BUNSYNC_REPORT=$out/sta/$corner.rpt BUNSYNC_POWER=$out/sta/power.rpt \
    openroad -no_init -exit -threads "$NUM_CORES" "$root/flow/report.tcl" > "$out/sta/$corner.log" 2>&1
done
