import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import kitcells  # noqa: E402

KIT = """* kit
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends
.subckt sky130_fd_sc_hd__odd_1 A Y
X0 Y A sky130_fd_pr__nfet_01v8 w=1u
.ends
"""


def run(tmp_path, netlist, kit=KIT):
    (tmp_path / "kit.spice").write_text(kit)
    (tmp_path / "use.spice").write_text(netlist)
    code = kitcells.main([str(tmp_path / "kit.spice"), str(tmp_path / "out.spice"), str(tmp_path / "use.spice")])
    return code, (tmp_path / "out.spice")


def test_diffusion_from_width(tmp_path):
    code, out = run(tmp_path, "x1 a vss vss vdd vdd y sky130_fd_sc_hd__inv_1\n")
    assert code == 0
    text = out.read_text()
    assert "w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88" in text
    assert "w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58" in text
    assert "conb" not in text


def test_tie_resistor_kept(tmp_path):
    code, out = run(tmp_path, "x1 vss vss vdd vdd hi lo sky130_fd_sc_hd__conb_1\n")
    assert code == 0
    assert "XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u" in out.read_text()


def test_unknown_device_line_fails(tmp_path):
    code, out = run(tmp_path, "x1 a y sky130_fd_sc_hd__odd_1\n")
    assert code == 1 and not out.exists()


def test_missing_cell_fails(tmp_path):
    code, out = run(tmp_path, "x1 a y sky130_fd_sc_hd__nand9_1\n")
    assert code == 1 and not out.exists()


def test_missing_kit_fails(tmp_path):
    (tmp_path / "use.spice").write_text("x1 a y sky130_fd_sc_hd__inv_1\n")
    assert kitcells.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice"), str(tmp_path / "use.spice")]) == 1
