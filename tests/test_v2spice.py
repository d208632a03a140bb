"""Tests of tools/v2spice.py, the netlister that turns Yosys's gate-level Verilog into the SPICE subcircuit
that the whole-circuit benches simulate."""

import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import v2spice  # noqa: E402

LIBRARY = """\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
"""


def small():
    with open(os.path.join(HERE, "cases", "seq_small.v")) as handle:
        return handle.read()


def test_pins_in_the_kit_order_with_supplies_and_constants():
    text = v2spice.convert(small(), LIBRARY, ["clk", "d", "q", "vddd", "vss"])
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    assert lines[0] == ".subckt tiny clk d q vddd vss"
    assert "xn_1_ d vss vss vddd vddd n_0_ sky130_fd_sc_hd__inv_1" in lines
    # D and RESET_B in the kit's order, the constant 1 tied to the supply, never to node 0
    assert "xn_2_ clk n_0_ vddd vss vss vddd vddd s_1_ sky130_fd_sc_hd__dfrtp_1" in lines
    assert "xn_3_ s_1_ vss vss vddd vddd q sky130_fd_sc_hd__buf_1" in lines
    assert lines[-1] == ".ends tiny"


def test_refuses_what_it_cannot_read():
    with pytest.raises(v2spice.NetlistError):
        v2spice.convert(small().replace("endmodule", "assign q = d;\nendmodule"), LIBRARY, ["clk", "d", "q", "vddd", "vss"])
    with pytest.raises(v2spice.NetlistError):
        v2spice.convert(small().replace("buf_1", "buf_9"), LIBRARY, ["clk", "d", "q", "vddd", "vss"])
    with pytest.raises(v2spice.NetlistError):
        v2spice.convert(small().replace(".X(q)", ".Z(q)"), LIBRARY, ["clk", "d", "q", "vddd", "vss"])
    with pytest.raises(v2spice.NetlistError):
        v2spice.convert(small(), LIBRARY, ["clk", "d", "vddd", "vss"])
    with pytest.raises(v2spice.NetlistError):
        v2spice.convert("", LIBRARY, ["vddd", "vss"])


def test_command_fails_on_a_missing_file(tmp_path):
    assert v2spice.main([str(tmp_path / "none.v"), str(tmp_path / "none.spice"), str(tmp_path / "out.spice"), "--ports", "a"]) == 1
    assert not (tmp_path / "out.spice").exists()
