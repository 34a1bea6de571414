import subprocess
import sys
from pathlib import Path

import pytest

FLOW = Path(__file__).resolve().parent.parent / "flow"
sys.path.insert(0, str(FLOW))

import gates_to_spice  # noqa: E402

CELLS = """\
.subckt sg13g2_inv_1 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D
+ RESET_B VDD VSS
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
.subckt sg13g2_tielo L_LO VDD VSS
.ends
"""

OUTPUTS = {"sg13g2_dfrbp_1": {"Q", "Q_N"}, "sg13g2_inv_1": {"Y"}}


@pytest.fixture
def cells():
    return gates_to_spice.read_cell_pins_from_text(CELLS)


def convert(text, cells):
    return gates_to_spice.convert(text, cells, OUTPUTS).splitlines()


def test_small_netlist(cells):
    netlist = """
    module top(a, b, y);
      input a; input b; output y;
      wire \\mid[0] ;
      sg13g2_nand2_1 g1 (.A(a), .B(b), .Y(\\mid[0] ));
      sg13g2_inv_1 g2 (.Y(y), .A(\\mid[0] ));
    endmodule
    """
    assert convert(netlist, cells) == [
        ".subckt top a b y VDD VSS",
        "Xg1 mid_0_ a b VDD VSS sg13g2_nand2_1",
        "Xg2 y mid_0_ VDD VSS sg13g2_inv_1",
        ".ends top",
    ]


def test_wire_load_on_every_net(cells):
    netlist = """
    module top(a, b, y);
      input a; input b; output y;
      wire m;
      sg13g2_nand2_1 g1 (.A(a), .B(b), .Y(m));
      sg13g2_inv_1 g2 (.Y(y), .A(m));
    endmodule
    """
    lines = gates_to_spice.convert(netlist, cells, OUTPUTS, wire_load="1f").splitlines()
    assert lines[-5:] == [
        "CW0 a VSS 1f",
        "CW1 b VSS 1f",
        "CW2 m VSS 1f",
        "CW3 y VSS 1f",
        ".ends top",
    ]


def test_continuation_line_sets_pin_order(cells):
    assert cells["sg13g2_dfrbp_1"] == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]


def test_assign_constant_and_open_output(cells):
    netlist = """
    module top(clk, q, one, copy);
      input clk; output q; output one; output copy;
      wire n1;
      sg13g2_dfrbp_1 ff (.CLK(clk), .D(1'b1), .RESET_B(n1), .Q(q));
      assign n1 = 1'b1;
      assign one = n1;
      assign copy = clk;
    endmodule
    """
    lines = convert(netlist, cells)
    assert lines[0] == ".subckt top clk q one copy VDD VSS"
    assert "Xff q open_ff_Q_N clk one one VDD VSS sg13g2_dfrbp_1" in lines
    assert "Xtie_hi one VDD VSS sg13g2_tiehi" in lines
    assert "Xport_buffer_0 copy clk VDD VSS sg13g2_buf_1" in lines
    assert not any(" m=" in line for line in lines)


def test_vector_ports_are_split(cells):
    netlist = """
    module top(a, y);
      input [1:0] a; output [1:0] y;
      sg13g2_inv_1 g0 (.A(a[0]), .Y(y[0]));
      sg13g2_inv_1 g1 (.A(a[1]), .Y(y[1]));
    endmodule
    """
    lines = convert(netlist, cells)
    assert lines[0] == ".subckt top a_1_ a_0_ y_1_ y_0_ VDD VSS"
    assert "Xg1 y_1_ a_1_ VDD VSS sg13g2_inv_1" in lines


def test_unknown_cell_fails(cells):
    netlist = """
    module top(a, y);
      input a; output y;
      sg13g2_magic_9 g1 (.A(a), .Y(y));
    endmodule
    """
    with pytest.raises(gates_to_spice.ConversionError, match="sg13g2_magic_9 .* not in the cell library"):
        convert(netlist, cells)


def test_unknown_pin_fails(cells):
    netlist = """
    module top(a, y);
      input a; output y;
      sg13g2_inv_1 g1 (.A(a), .Z(y));
    endmodule
    """
    with pytest.raises(gates_to_spice.ConversionError, match="has no pin Z"):
        convert(netlist, cells)


def test_undefined_constant_fails(cells):
    netlist = """
    module top(y);
      output y;
      sg13g2_inv_1 g1 (.A(1'bx), .Y(y));
    endmodule
    """
    with pytest.raises(gates_to_spice.ConversionError, match="undefined constant"):
        convert(netlist, cells)


def test_garbled_input_fails(cells):
    with pytest.raises(gates_to_spice.ConversionError, match="line 3: expected"):
        convert("module top(a);\n  input a;\n  sg13g2_inv_1 g1 (.A(a) .Y(;\nendmodule\n", cells)


def test_command_line_reports_error(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(CELLS)
    netlist = tmp_path / "bad.v"
    netlist.write_text("module top(a);\n  input a;\n  sg13g2_nope g1 (.A(a));\nendmodule\n")
    result = subprocess.run(
        [sys.executable, str(FLOW / "gates_to_spice.py"), str(netlist), str(tmp_path / "out.spice"),
         "--cell-spice", str(library), "--cell-verilog", ""],
        capture_output=True, text=True)
    assert result.returncode == 1
    assert "gates_to_spice: error:" in result.stderr
    assert "sg13g2_nope" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_kit_pin_order():
    # A missing kit fails here rather than skipping the check.
    cells = gates_to_spice.read_cell_pins(gates_to_spice.DEFAULT_CELL_SPICE)
    assert cells["sg13g2_lgcp_1"] == ["GCLK", "CLK", "GATE", "VDD", "VSS"]
    assert cells["sg13g2_dlhrq_1"] == ["Q", "D", "GATE", "RESET_B", "VDD", "VSS"]
    assert cells["sg13g2_dlhq_1"] == ["Q", "D", "GATE", "VDD", "VSS"]
    outputs = gates_to_spice.read_cell_outputs(gates_to_spice.DEFAULT_CELL_VERILOG)
    assert outputs["sg13g2_dfrbp_1"] == {"Q", "Q_N"}
