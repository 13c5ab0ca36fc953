#!/usr/bin/env bash
# Controller through the OpenROAD flow, run from the project root.
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
flow_home=${FLOW_HOME:?FLOW_HOME is not set}
design=ihp-sg13g2/therm_ctrl/base

# Fresh run
# make would take the results of an earlier run as up to date.
mkdir -p "$work"
rm -rf "$work"/{results,logs,reports,objects}

# Flow
# abc hangs with a long TMPDIR and no terminal, so Yosys gets /tmp, as in the build.
status=0
(cd "$work" && TMPDIR=/tmp make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    THERM_ROOT="$root" NUM_CORES=2) > "$work/flow.log" 2>&1 || status=$?
if (( status != 0 )); then
    tail -n 40 "$work/flow.log" >&2
    echo "controller flow: the flow failed (exit $status), see $work/flow.log" >&2
    exit 1
fi

# Figures
python3 -m tools.measure.flow_report --reports "$work/reports/$design" --logs "$work/logs/$design"
