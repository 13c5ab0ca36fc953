"""Wrap a Yosys gate netlist for ngspice's d_cosim with Icarus, behind kit buffer cells."""

import argparse
import os
import re
import sys
from pathlib import Path

from gates_to_spice import NetlistError, bit_indices, bit_name, pick_module, spice_name

SUPPLIES = ["VDDD", "VSSD"]
BUFFER = "sg13g2_buf_1"

# The Icarus shim packs each port into one 32-bit word.
MOST_BITS = 32

# Bridge timing
# The buffers on both sides make the real edges, so the bridges only need to be
# short against them. XSPICE would otherwise put 1 ns into every bridge.
BRIDGE_DELAY = "1p"
DAC_EDGE = "10p"


def kit_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return Path(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog", "sg13g2_stdcell.v")


def read_cell_names(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such cell Verilog file")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", path.read_text(), flags=re.S)
    names = set(re.findall(r"^\s*module\s+(\w+)", text, flags=re.M))
    if not names:
        raise NetlistError(f"{path}: no modules")
    return names


def read_subckt_pins(path, name):
    """Return the pins of .subckt NAME in PATH, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such SPICE file")
    text = path.read_text().replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [field for field in fields[2:] if "=" not in field]
    raise NetlistError(f"{path}: no .subckt {name}")


def port_bits(module, path):
    """Return [(pin, port, index, direction)] in port order, bus bits from the lowest index."""
    bits = []
    for port in module.port_order:
        direction = module.directions.get(port)
        if direction is None:
            raise NetlistError(f"{path}: port {port} has no direction")
        if direction == "inout":
            raise NetlistError(f"{path}: inout port {port} can't cross the bridges")
        declared = module.ranges[port]
        indices = [None] if declared is None else sorted(bit_indices(declared))
        bits += [(spice_name(bit_name(port, index)), port, index, direction) for index in indices]
    for name, direction in module.directions.items():
        if name not in module.port_order:
            raise NetlistError(f"{path}: {direction} {name} is not in the port list")
    pins = [pin for pin, *_ in bits]
    for pin in pins:
        if pin.upper() in SUPPLIES or pins.count(pin) > 1:
            raise NetlistError(f"{path}: port bit {pin} clashes with another pin")
    return bits


def build(netlist_path, cell_path, vvp, match=None, top=None, starts_high=()):
    """Return (wrapper Verilog, SPICE subcircuit)."""
    module = pick_module(netlist_path, top)
    bits = port_bits(module, netlist_path)

    # Cells
    known = read_cell_names(cell_path)
    for cell, instance, _, line in module.instances:
        if cell not in known:
            raise NetlistError(f"{netlist_path}:{line}: unknown cell {cell} ({instance})")

    # Pins against the transistor netlist
    pins = [pin for pin, *_ in bits]
    if match is not None:
        wanted = read_subckt_pins(match, module.name)
        if wanted != SUPPLIES + pins:
            missing = [pin for pin in wanted if pin not in SUPPLIES + pins]
            extra = [pin for pin in pins if pin not in wanted]
            detail = []
            if missing:
                detail.append("missing " + " ".join(missing))
            if extra:
                detail.append("extra " + " ".join(extra))
            raise NetlistError(f"{netlist_path}: ports differ from .subckt {module.name} in {match}: "
                               + (", ".join(detail) or "other order"))

    inputs = [bit for bit in bits if bit[3] == "input"]
    outputs = [bit for bit in bits if bit[3] == "output"]
    for group, name in ((inputs, "input"), (outputs, "output")):
        if not group:
            raise NetlistError(f"{netlist_path}: no {name} port")
        if len(group) > MOST_BITS:
            raise NetlistError(f"{netlist_path}: {len(group)} {name} bits, the Icarus shim takes {MOST_BITS}")
    output_pins = [pin for pin, *_ in outputs]
    for pin in starts_high:
        if pin not in output_pins:
            raise NetlistError(f"{netlist_path}: --starts-high {pin} is not an output")
    inverted = [pin in starts_high for pin in output_pins]

    return (wrapper_verilog(module, inputs, outputs, inverted),
            wrapper_spice(module, pins, inputs, outputs, inverted, Path(netlist_path).name, vvp))


def wrapper_verilog(module, inputs, outputs, inverted):
    # d_cosim hands bit k of its input list to the k-th bit from the left of the
    # Verilog vector, so ascending vectors keep list position and index equal.
    position = {}
    for vector, group in (("held", inputs), ("results", outputs)):
        for number, (_, port, index, _) in enumerate(group):
            position[(port, index)] = f"{vector}[{number}]"

    connections = []
    for port in module.port_order:
        declared = module.ranges[port]
        if declared is None:
            connections.append(f"    .{port}({position[(port, None)]})")
        else:
            parts = ", ".join(position[(port, index)] for index in bit_indices(declared))
            connections.append(f"    .{port}({{{parts}}})")

    last_input = len(inputs) - 1
    last_output = len(outputs) - 1
    mask = "".join("1" if flag else "0" for flag in inverted)
    return "\n".join([
        "`timescale 1ns / 1ps",
        "",
        f"module {module.name}_cosim (inputs, outputs);",
        f"  input [0:{last_input}] inputs;",
        f"  output [0:{last_output}] outputs;",
        "",
        "  // adc_bridge gives X between its thresholds, and a clock edge through X leaves",
        "  // the kit flip-flop models at X for good. So every input keeps its last level",
        "  // until it crosses the other threshold, as a Schmitt trigger would. The levels",
        "  // of the operating point arrive before any process runs, hence the initial copy.",
        f"  reg [0:{last_input}] held;",
        "  integer index;",
        "",
        "  initial held = inputs;",
        "",
        "  always @(inputs)",
        f"    for (index = 0; index <= {last_input}; index = index + 1)",
        "      if (inputs[index] === 1'b0 || inputs[index] === 1'b1)",
        "        held[index] = inputs[index];",
        "",
        "  // d_cosim starts every output at zero, so the outputs that are high in reset",
        "  // cross the bridge inverted and are inverted back in SPICE.",
        f"  wire [0:{last_output}] results;",
        f"  assign outputs = results ^ {len(outputs)}'b{mask};",
        "",
        f"  {module.name} core (",
        ",\n".join(connections),
        "  );",
        "endmodule",
        "",
    ])


def wrapper_spice(module, pins, inputs, outputs, inverted, source, vvp):
    name = module.name
    input_pins = [pin for pin, *_ in inputs]
    output_pins = [pin for pin, *_ in outputs]

    def nodes(prefix, group):
        return " ".join(f"{prefix}_{pin}" for pin in group)

    core_outputs = " ".join(("~" if flag else "") + f"digital_{pin}" for pin, flag in zip(output_pins, inverted))
    lines = [
        f"* {name}: {source} in Icarus through d_cosim, kit buffers on every pin",
        f".subckt {name} {' '.join(SUPPLIES + pins)}",
        "",
        "* Input gates",
    ]
    lines += [f"Xin_{pin} buffered_{pin} {pin} {' '.join(SUPPLIES)} {BUFFER}" for pin in input_pins]
    lines += [
        "",
        "* Bridges and the gate netlist",
        f"Ainputs [{nodes('buffered', input_pins)}] [{nodes('digital', input_pins)}] {name}_adc",
        f"Acore [{nodes('digital', input_pins)}] [{core_outputs}] {name}_core",
        f"Aoutputs [{nodes('digital', output_pins)}] [{nodes('analog', output_pins)}] {name}_dac",
        "",
        "* Output drivers",
    ]
    lines += [f"Xout_{pin} {pin} analog_{pin} {' '.join(SUPPLIES)} {BUFFER}" for pin in output_pins]
    lines += [
        "",
        f".model {name}_adc adc_bridge in_low={{0.3*vdd}} in_high={{0.7*vdd}}"
        f" rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY}",
        f".model {name}_dac dac_bridge out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}}"
        f" t_rise={DAC_EDGE} t_fall={DAC_EDGE}",
        f'.model {name}_core d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={BRIDGE_DELAY}',
        f".ends {name}",
        "",
    ]
    return "\n".join(lines)


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("netlist", help="Verilog from Yosys write_verilog -noattr -noexpr")
    arguments.add_argument("--verilog", required=True, help="wrapper module to write")
    arguments.add_argument("--spice", required=True, help="SPICE subcircuit to write")
    arguments.add_argument("--vvp", required=True, help="compiled wrapper as the d_cosim model names it")
    arguments.add_argument("--match", help="SPICE file whose .subckt of the same name gives the pins")
    arguments.add_argument("--cells", default=kit_cells(), help="Verilog models of the kit cells")
    arguments.add_argument("--top", help="module to wrap when the file holds several")
    arguments.add_argument("--starts-high", nargs="*", default=[], metavar="PIN",
                           help="outputs that are high in reset")
    options = arguments.parse_args(argv)
    try:
        if options.cells is None:
            raise NetlistError("PDK_ROOT is not set; give --cells")
        if '"' in options.vvp or "]" in options.vvp:
            raise NetlistError(f"--vvp {options.vvp}: no quotes or brackets in the model path")
        verilog, spice = build(options.netlist, options.cells, options.vvp, options.match, options.top,
                               options.starts_high)
    except NetlistError as error:
        print(f"cosim_wrapper: {error}", file=sys.stderr)
        return 1
    write(options.verilog, verilog)
    write(options.spice, spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
