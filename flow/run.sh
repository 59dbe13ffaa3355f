#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
mkdir -p "$work"
results=$work/results/sky130hd/sequencer/base

# the netlist that the stage simulates
export SEQUENCER_NETLIST=$work/sequencer.v
SYNTH_OUTPUT=$SEQUENCER_NETLIST TMPDIR=/tmp yosys -q -l "$work/synth.log" -c rtl/synth.tcl

# one thread, so that the run repeats
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
    >"$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; exit 1; }

test -s "$results/6_final.odb" -a -s "$results/6_final.spef"
SEQUENCER_RESULTS=$results SEQUENCER_SDC=$root/flow/constraint.sdc \
    openroad -no_init -exit "$root/flow/report.tcl" >"$work/report.log" 2>&1 || { cat "$work/report.log"; exit 1; }

# an unclocked register or an unconstrained port would hide its slack
if grep '^Warning: There ' "$work/report.log"; then exit 1; fi
grep -E '^(slow|fast) corner' "$work/report.log"
grep -E '^(setup|hold)_slack_ns = ' "$work/report.log"

# shorts, spacing and antenna violations left after the router's last iteration
metrics=$work/logs/sky130hd/sequencer/base/5_2_route.json
drc=$(grep -o '"detailedroute__route__drc_errors": [0-9]*' "$metrics" | tail -1 | grep -o '[0-9]*$')
antenna=$(grep -o '"detailedroute__antenna__violating__nets": [0-9]*' "$metrics" | tail -1 | grep -o '[0-9]*$')
echo "route_drc = $drc"
echo "antenna_nets = $antenna"
echo "violations = $((drc + antenna))"
