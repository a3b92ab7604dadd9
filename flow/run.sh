#!/bin/bash
# Sequencer flow run

set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh RUN_FOLDER" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(realpath -m "$1")
cores=${FLOW_CORES:-1}
netlist=$root/build/seq/synth/seq.v

# Check the inputs
if [ ! -f "$netlist" ]; then
    echo "flow: $netlist is missing, run make seq first" >&2
    exit 1
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: FLOW_HOME does not point at OpenROAD-flow-scripts" >&2
    exit 1
fi

# Clear the last run's results
mkdir -p "$run"
rm -rf "$run/orfs" "$run/flow.log" "$run/timing_slow.rpt" "$run/timing_fast.rpt"
flow=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$run/orfs" FLOW_VARIANT=base NUM_CORES="$cores")

# Run the stock flow through its final report
# Run it as one make call: with a given netlist the flow's synthesis leaves no
# checkpoint behind, so every later call would start again from synthesis.
echo "flow: stock flow, log in $run/flow.log"
if ! "${flow[@]}" finish 2>&1 | tee "$run/flow.log" | sed -nu 's/^Running \(.*\)\.tcl, stage \(.*\)/flow: stage \2/p'; then
    tail -n 30 "$run/flow.log" >&2
    echo "flow: the stock flow failed, see $run/flow.log" >&2
    exit 1
fi

# The flow's make lvs fails as installed, so the run ends at finish and checks no LVS.

# Time the routed design one corner at a time
results=$run/orfs/results/sky130hd/seq/base
for corner in slow fast; do
    name=${corner^^}_LIB_FILES
    liberty=$("${flow[@]}" "print-$name" | sed -n "s/^$name: //p")
    if [ ! -f "$liberty" ]; then
        echo "flow: no single Liberty file for the $corner corner in flow/config.mk" >&2
        exit 1
    fi
    echo "flow: timing at $corner with $(basename "$liberty")"
    if ! TIMING_LIB=$liberty TIMING_ODB=$results/6_final.odb TIMING_SPEF=$results/6_final.spef \
        TIMING_SDC=$root/flow/constraint.sdc \
        openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" > "$run/timing_$corner.rpt" 2>&1; then
        tail -n 30 "$run/timing_$corner.rpt" >&2
        echo "flow: timing at $corner failed, see $run/timing_$corner.rpt" >&2
        exit 1
    fi
done

echo "flow: done in $run"
