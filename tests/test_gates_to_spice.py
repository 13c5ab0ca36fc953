import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "gates_to_spice"
SCRIPT = ROOT / "tools" / "gates_to_spice.py"


def run(netlist, output, cells=CASES / "cells.spice", liberty=CASES / "cells.lib"):
    command = [sys.executable, str(SCRIPT), str(netlist), str(output),
               "--cells", str(cells), "--liberty", str(liberty)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def instance_lines(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("X")}


@pytest.fixture
def good(tmp_path):
    output = tmp_path / "small.spice"
    result = run(CASES / "good.v", output)
    assert result.returncode == 0, result.stderr
    return output.read_text()


# Known netlist

def test_header_has_supplies_then_ports_with_bus_bits_in_order(good):
    header = [line for line in good.splitlines() if line.startswith(".subckt")]
    assert header == [".subckt small VDDD VSSD CLK RST_N SEL_0 SEL_1 SEL_2 Q COPY LOW"]
    assert good.rstrip().endswith(".ends small")


def test_pin_order_comes_from_the_cell_spice(good):
    cells = instance_lines(good)
    # The Verilog lists B, Y, A; the .subckt line is Y A B.
    assert cells["X_2_"] == ["_0_", "SEL_0", "SEL_2", "VDDD", "VSSD", "sg13g2_nand2_1"]
    assert cells["X_4_"] == ["_1_", "_0_", "VDDD", "VSSD", "sg13g2_inv_1"]
    assert cells["X_5_"] == ["LOW", "VDDD", "VSSD", "sg13g2_tielo"]


def test_flip_flop_pins_and_open_output(good):
    node, open_node, clock, data, reset = instance_lines(good)["X_3_"][:5]
    assert (node, clock, data, reset) == ("Q", "CLK", "_1_", "RST_N")
    assert open_node.startswith("open_")


def test_assign_to_internal_net_is_an_alias(good):
    assert "state_1" not in good
    assert len(instance_lines(good)) == 5


def test_assign_between_ports_becomes_a_buffer(good):
    buffers = [nodes for name, nodes in instance_lines(good).items() if nodes[-1] == "sg13g2_buf_1"]
    assert buffers == [["COPY", "SEL_1", "VDDD", "VSSD", "sg13g2_buf_1"]]


# Kit pin order

@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="the kit is not installed")
def test_kit_pin_order_of_the_flip_flop(tmp_path):
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
    output = tmp_path / "small.spice"
    result = run(CASES / "good.v", output, cells=kit / "spice" / "sg13g2_stdcell.spice",
                 liberty=kit / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")
    assert result.returncode == 0, result.stderr
    cells = instance_lines(output.read_text())
    assert cells["X_3_"][0] == "Q"
    assert cells["X_3_"][2:7] == ["CLK", "_1_", "RST_N", "VDDD", "VSSD"]
    assert cells["X_2_"][:3] == ["_0_", "SEL_0", "SEL_2"]


# Bad netlists

@pytest.mark.parametrize("case, message", [
    ("unknown_cell.v", "unknown cell nokit_inv_1"),
    ("missing_pin.v", "no connection for pin A"),
    ("garbled.v", "expected ';'"),
    ("garbled_text.v", "unparsed text"),
    ("no_driver.v", "output Q has no driver"),
    ("two_drivers.v", "2 drivers"),
    ("open_input.v", "left open"),
])
def test_bad_netlist_fails_and_writes_nothing(tmp_path, case, message):
    output = tmp_path / "bad.spice"
    result = run(CASES / case, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "absent.v", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "no such netlist" in result.stderr


def test_missing_cell_file_fails(tmp_path):
    result = run(CASES / "good.v", tmp_path / "out.spice", cells=tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "no such cell SPICE file" in result.stderr
