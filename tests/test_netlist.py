"""Tests of the gate-level netlist conversion."""

import pytest

from ribclock import netlist

CELLS = """
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q D RESET_B CLK VDD VSS
.ends
"""

VERILOG = """
module top(clk, en, d, q);
  input clk;
  input en;
  input [1:0] d;
  output [1:0] q;
  wire _0_;
  sg13g2_inv_1 _5_ (
    .A(d[1]),
    .Y(_0_)
  );
  sg13g2_dfrbpq_1 _6_ (
    .CLK(clk),
    .D(_0_),
    .Q(q[1]),
    .RESET_B(en)
  );
  sg13g2_dfrbpq_1 _7_ (
    .CLK(clk),
    .D(d[0]),
    .Q(\\u_gate.q ),
    .RESET_B(en)
  );
  sg13g2_inv_1 _8_ (
    .A(\\u_gate.q ),
    .Y(q[0])
  );
endmodule
"""


def test_ports_follow_the_kit_order():
    text = netlist.convert(VERILOG, CELLS)
    lines = text.splitlines()
    assert lines[0] == ".subckt top clk en d_1 d_0 q_1 q_0 vdd vss"
    assert lines[1].split()[1:] == ["_0_", "d_1", "vdd", "vss", "sg13g2_inv_1"]
    assert lines[2].split()[1:] == ["q_1", "_0_", "en", "clk", "vdd", "vss", "sg13g2_dfrbpq_1"]
    assert "u_gate_q" in lines[3] and "u_gate_q" in lines[4]
    assert lines[-1] == ".ends top"


def test_unknown_cell_fails():
    with pytest.raises(ValueError):
        netlist.convert(VERILOG.replace("sg13g2_inv_1 _8_", "sg13g2_nand9_1 _8_"), CELLS)


def test_unconnected_pin_fails():
    with pytest.raises(ValueError):
        netlist.convert(VERILOG.replace("    .RESET_B(en)\n  );\n  sg13g2_dfrbpq_1 _7_", "  );\n  sg13g2_dfrbpq_1 _7_"), CELLS)


def test_empty_or_garbled_netlist_fails():
    with pytest.raises(ValueError):
        netlist.convert("", CELLS)
    with pytest.raises(ValueError):
        netlist.convert("module top(a); input a; assign b = a; endmodule", CELLS)
