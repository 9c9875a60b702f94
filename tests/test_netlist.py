# ==============================================================================
# test_netlist.py - tests of the routed netlist generator
# ==============================================================================

import pytest

from gusring import netlist

VERILOG = """
module ckdiv2 (ck,
    q,
    rstb);
 input ck;
 output q;
 input rstb;

 wire _0_;
 wire net1;

 // reset buffer
 sg13g2_buf_1 input1 (.A(rstb),
    .X(net1));
 sg13g2_dfrbp_1 \\q$_DFF_PN0_  (.RESET_B(net1),
    .D(_0_),
    .Q(q),
    .Q_N(_0_),
    .CLK(ck));
endmodule
"""

SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*NAME_MAP
*1 _0_
*2 ck
*3 net1
*4 q
*5 rstb
*6 q\\$_DFF_PN0_

*PORTS
ck I

*D_NET *1 0.00098
*CONN
*D_NET *2 0.003
*D_NET *3 0.0004
*D_NET *4 0.0021
*D_NET *5 0.0025
"""

CELLS = """
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
.ends
"""


def generate(verilog=VERILOG, spef=SPEF, cells=CELLS, pins=("ck", "rstb", "q")):
    module, ports, instances = netlist.read_verilog(verilog)
    return netlist.subcircuit(module, ports, instances, netlist.read_spef(spef),
                              netlist.read_cell_pins(cells), list(pins), "a test")


def line_of(text, start):
    matches = [line.split() for line in text.splitlines() if line.startswith(start)]
    assert len(matches) == 1, start
    return matches[0]


# ------------------------------------------------------------------------------
# Known netlist
# ------------------------------------------------------------------------------
def test_pins_follow_the_kit_order_not_the_verilog_order():
    text = generate()
    assert line_of(text, "xinput1") == ["xinput1", "net1", "rstb", "vddd", "vss", "sg13g2_buf_1"]
    assert line_of(text, "xq__dff_pn0_")[1:6] == ["q", "_0_", "ck", "_0_", "net1"]


def test_subcircuit_pins_are_as_asked_with_supplies_last():
    assert line_of(generate(), ".subckt") == [".subckt", "ckdiv2", "ck", "rstb", "q", "vddd", "vss"]


def test_loads_are_in_femtofarads_per_routed_net():
    text = generate()
    assert line_of(text, "xcw__0_")[-1] == "c=0.980f"
    assert line_of(text, "xcw_ck")[-1] == "c=3.000f"
    assert line_of(text, "xcw_net1")[-1] == "c=0.400f"
    assert text.count("cparasitic") == 5


def test_femtofarad_unit_is_not_scaled():
    text = generate(spef=SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert line_of(text, "xcw_ck")[-1] == "c=0.003f"


def test_open_output_gets_its_own_node():
    verilog = VERILOG.replace(".Q(q),", ".Q(),").replace(" output q;", " output q;\n sg13g2_buf_1 output2 (.A(_0_), .X(q));")
    text = generate(verilog=verilog)
    assert line_of(text, "xq__dff_pn0_")[1] == "q__dff_pn0__q_open"


# ------------------------------------------------------------------------------
# Damaged inputs
# ------------------------------------------------------------------------------
def test_net_without_parasitics_fails():
    with pytest.raises(netlist.NetlistError, match="without parasitics"):
        generate(spef=SPEF.replace("*D_NET *3 0.0004\n", ""))


def test_unknown_cell_fails():
    with pytest.raises(netlist.NetlistError, match="not in the kit"):
        generate(cells=CELLS.replace("sg13g2_buf_1", "sg13g2_buf_2"))


def test_pin_the_cell_lacks_fails():
    with pytest.raises(netlist.NetlistError, match="does not have"):
        generate(verilog=VERILOG.replace(".A(rstb)", ".B(rstb)"))


def test_missing_unit_and_garbled_value_fail():
    with pytest.raises(netlist.NetlistError, match="unit"):
        generate(spef=SPEF.replace("*C_UNIT 1 PF\n", ""))
    with pytest.raises(netlist.NetlistError, match="capacitance"):
        generate(spef=SPEF.replace("*D_NET *2 0.003", "*D_NET *2 0.0x3"))


def test_pins_that_differ_from_ports_fail():
    with pytest.raises(netlist.NetlistError, match="differ"):
        generate(pins=("ck", "rstb", "ckdiv2"))


def test_constant_tie_fails():
    with pytest.raises(netlist.NetlistError, match="not a net"):
        generate(verilog=VERILOG.replace(".A(rstb)", ".A(1'b1)"))


def test_truncated_netlist_fails():
    with pytest.raises(netlist.NetlistError):
        generate(verilog=VERILOG.replace("endmodule", ""))


def test_missing_file_exits(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    with pytest.raises(SystemExit, match="netlist:"):
        netlist.main([str(tmp_path / "none.v"), str(tmp_path / "none.spef"),
                      str(tmp_path / "out.sp"), "--pins", "ck rstb q", "--cells", str(cells)])
    assert not (tmp_path / "out.sp").exists()
