import copy
import json
import subprocess
import sys
from pathlib import Path

import pytest

FLOW = Path(__file__).resolve().parent.parent / "flow"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(FLOW))

import gates_to_spice  # noqa: E402


@pytest.fixture
def cells():
    return gates_to_spice.read_cell_pins(CASES / "cells_small.spice")


@pytest.fixture
def design():
    return json.loads((CASES / "gates_small.json").read_text())


def run(*arguments):
    return subprocess.run([sys.executable, str(FLOW / "gates_to_spice.py"), *map(str, arguments)],
                          capture_output=True, text=True)


# CONVERSION

def test_small_netlist(design, cells):
    assert gates_to_spice.convert(design, cells).splitlines() == [
        ".subckt top clk a_0_ a_1_ y_0_ y_1_ q VDDD VSSD",
        "Xu1 mid a_0_ VDDD VSSD sg13g2_inv_1",
        "Xu2 y_0_ mid a_1_ VDDD VSSD sg13g2_nand2_1",
        "Xg_inv y_1_ a_1_ VDDD VSSD sg13g2_inv_1",
        "Xflop q open_flop_Q_N clk n9 mid VDDD VSSD sg13g2_dfrbp_1",
        "Xu3 n9 VDDD VSSD sg13g2_tiehi",
        ".ends top",
    ]


def test_command_line_with_wire_load(tmp_path):
    output = tmp_path / "gates_small.spice"
    result = run(CASES / "gates_small.json", output, "--cell-spice", CASES / "cells_small.spice",
                 "--wire-load", "1f")
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "gates_small.spice").read_text()


def test_continuation_line_sets_pin_order(cells):
    assert cells["sg13g2_dfrbp_1"] == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]


def test_upto_vector_is_named_by_index(design, cells):
    design["modules"]["top"]["ports"]["a"].update(offset=4, upto=1)
    assert gates_to_spice.convert(design, cells).splitlines()[0] == \
        ".subckt top clk a_5_ a_4_ y_0_ y_1_ q VDDD VSSD"


def test_top_named_on_command_line(design, cells):
    del design["modules"]["top"]["attributes"]["top"]
    del design["modules"]["sg13g2_inv_1"]["attributes"]["blackbox"]
    with pytest.raises(gates_to_spice.ConversionError, match="cannot tell the top module"):
        gates_to_spice.convert(copy.deepcopy(design), cells)
    assert gates_to_spice.convert(design, cells, top="top").startswith(".subckt top ")


# FAILURES

def broken(design, cell, **changes):
    design["modules"]["top"]["cells"][cell].update(changes)
    return design


def test_missing_cell_fails(design, cells):
    broken(design, "g_inv", type="sg13g2_magic_9")
    with pytest.raises(gates_to_spice.ConversionError, match="sg13g2_magic_9 of instance g_inv is not in the cell library"):
        gates_to_spice.convert(design, cells)


def test_unknown_pin_fails(design, cells):
    broken(design, "g_inv", connections={"A": [4], "Z": [6]})
    with pytest.raises(gates_to_spice.ConversionError, match="cell sg13g2_inv_1 has no pin Z"):
        gates_to_spice.convert(design, cells)


def test_unconnected_input_fails(design, cells):
    broken(design, "flop", connections={"CLK": [2], "D": [9], "Q": [7]})
    with pytest.raises(gates_to_spice.ConversionError, match="input pin RESET_B of sg13g2_dfrbp_1 is not connected"):
        gates_to_spice.convert(design, cells)


def test_constant_on_pin_fails(design, cells):
    broken(design, "flop", connections={"CLK": [2], "D": ["1"], "RESET_B": [8], "Q": [7]})
    with pytest.raises(gates_to_spice.ConversionError, match="pin D is tied to constant 1"):
        gates_to_spice.convert(design, cells)


def test_shorted_ports_fail(design, cells):
    design["modules"]["top"]["ports"]["q"]["bits"] = [5]
    with pytest.raises(gates_to_spice.ConversionError, match="ports y\\[0\\] and q are the same net"):
        gates_to_spice.convert(design, cells)


def test_supply_port_clash_fails(design, cells):
    ports = design["modules"]["top"]["ports"]
    ports["vssd"] = ports.pop("q")
    with pytest.raises(gates_to_spice.ConversionError, match="port vssd clashes with the supply port"):
        gates_to_spice.convert(design, cells)


def test_malformed_module_fails(design, cells):
    del design["modules"]["top"]["cells"]["g_inv"]["connections"]
    with pytest.raises(gates_to_spice.ConversionError, match="not a valid Yosys JSON netlist"):
        gates_to_spice.convert(design, cells)


@pytest.mark.parametrize("text", ['{"modules": {"top": {"ports": ', "module top(a); endmodule", "[]"])
def test_garbled_json_writes_nothing(tmp_path, text):
    netlist = tmp_path / "bad.json"
    netlist.write_text(text)
    output = tmp_path / "out.spice"
    result = run(netlist, output, "--cell-spice", CASES / "cells_small.spice")
    assert result.returncode == 1
    assert result.stderr.startswith("gates_to_spice: error: %s: " % netlist)
    assert list(tmp_path.iterdir()) == [netlist]


def test_missing_cell_writes_nothing(tmp_path, design):
    netlist = tmp_path / "bad.json"
    netlist.write_text(json.dumps(broken(design, "flop", type="sg13g2_nope")))
    result = run(netlist, tmp_path / "out.spice", "--cell-spice", CASES / "cells_small.spice")
    assert result.returncode == 1
    assert "sg13g2_nope" in result.stderr
    assert list(tmp_path.iterdir()) == [netlist]


# KIT

def test_kit_pin_order():
    # A missing kit fails here rather than skipping the check.
    cells = gates_to_spice.read_cell_pins(gates_to_spice.DEFAULT_CELL_SPICE)
    assert cells["sg13g2_lgcp_1"] == ["GCLK", "CLK", "GATE", "VDD", "VSS"]
    assert cells["sg13g2_dlhrq_1"] == ["Q", "D", "GATE", "RESET_B", "VDD", "VSS"]
    assert cells["sg13g2_dlhq_1"] == ["Q", "D", "GATE", "VDD", "VSS"]
    assert cells["sg13g2_tiehi"] == ["L_HI", "VDD", "VSS"]
