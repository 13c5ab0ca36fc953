#!/usr/bin/env bash
# Controller testbench in Icarus, run from the project root.
# With --gates it runs the synthesised netlist build/ctrl/therm_ctrl.v in place of the RTL.
# Both take the kit's Verilog cell models (zero delay), which hold the RTL's clock gate.
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/ctrl/bench}
mkdir -p "$work"

cells=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
design=("$root/rtl/therm_ctrl.sv")
if [[ ${1:-} == --gates ]]; then
    [[ -f $root/build/ctrl/therm_ctrl.v ]] || { echo "build/ctrl/therm_ctrl.v is missing (make ctrl)" >&2; exit 1; }
    design=("$root/build/ctrl/therm_ctrl.v")
fi
design+=("$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v")

# Icarus can't read the cells' specify blocks, which only hold delays.
options=(-gno-specify)

# Compile and run
iverilog -g2012 "${options[@]}" -o "$work/tb_therm_ctrl.vvp" \
    "$root/tests/controller/tb_therm_ctrl.sv" "${design[@]}" 2> "$work/compile.log" || {
    cat "$work/compile.log" >&2
    echo "controller bench: compilation failed" >&2
    exit 1
}

status=0
(cd "$work" && vvp -n tb_therm_ctrl.vvp) > "$work/sim.log" 2>&1 || status=$?
cat "$work/sim.log"
if (( status != 0 )); then
    echo "controller bench: simulation failed (exit $status)" >&2
    exit 1
fi

# Both figures must be there
for figure in failures unknown_outputs; do
    if ! grep -Eq "^$figure = [0-9]+$" "$work/sim.log"; then
        echo "controller bench: no '$figure = N' line" >&2
        exit 1
    fi
done
