"""Magic extraction: pre_layout=0, port order; kit dfrbp_1 extraction."""
import pytest

from cideq import kit
from cideq.sim import extract


def _kit():
    try:
        return kit.root()
    except kit.NoKit as e:
        pytest.fail(str(e))


def test_add_pre_layout(tmp_path):
    f = tmp_path / "a.spice"
    f.write_text(".subckt c A Y VDD VSS\n"
                 "X0 Y A VSS VSS sg13_lv_nmos ad=1p w=0.74u l=0.13u\n"
                 "X1 Y A VDD VDD sg13_lv_pmos w=1.12u\n+ l=0.13u\n"
                 "X2 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0\n"
                 "X3 A Y c2\n"
                 "C0 Y VSS 1f\n.ends\n")
    assert extract.add_pre_layout(f) == 3
    lines = f.read_text().splitlines()
    assert lines[1].endswith("pre_layout=0") and lines[2].endswith("pre_layout=0")
    assert lines[4].count("pre_layout") == 1
    assert "pre_layout" not in lines[5] + lines[6]


def test_subckt_ports(tmp_path):
    f = tmp_path / "a.spice"
    f.write_text(".subckt other X Y\n.ends\n.SUBCKT cell D Q\n+ CLK VSS w=1\n.ends\n")
    assert extract.subckt_ports(f, "cell") == ["D", "Q", "CLK", "VSS"]
    with pytest.raises(extract.ExtractError):
        extract.subckt_ports(f, "missing")


def test_nokit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.NoKit, match="nokit"):
        extract.magic_extract(tmp_path / "x.gds", "x", tmp_path)


def test_extract_kit_dfrbp(tmp_path):
    _kit()
    out = extract.magic_extract(kit.path(kit.STDCELL_GDS), "sg13g2_dfrbp_1", tmp_path / "pex")
    assert out == tmp_path / "pex" / "sg13g2_dfrbp_1.spice"
    ports = extract.subckt_ports(out, "sg13g2_dfrbp_1")
    assert sorted(ports) == sorted(["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"])
    text = out.read_text().splitlines()
    mos = [l for l in text if " sg13_lv_" in l]
    assert len(mos) == 34 and all(l.endswith("pre_layout=0") for l in mos)
    assert sum(1 for l in text if l.startswith("C")) > 50      # coupling + area caps


def test_extract_missing_cell(tmp_path):
    _kit()
    with pytest.raises(extract.ExtractError):
        extract.magic_extract(kit.path(kit.STDCELL_GDS), "no_such_cell_xyz", tmp_path)


def test_tie_floating_wells(tmp_path):
    f = tmp_path / "a.spice"
    f.write_text("* head\n.subckt c A Y VSS VDD\n"
                 "X0 Y A VDD w_1# sg13_lv_pmos w=1u l=0.13u\n"
                 "X1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                 "X2 n1 A VDD nb sg13_lv_pmos w=1u l=0.13u\n"
                 "X3 nb A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                 "C0 w_1# VDD 0.3f\nC1 w_1# Y 0.1f\n.ends\n")
    assert extract.floating_wells(f, "c") == ["w_1#"]     # nb is a drain: not a well
    assert extract.tie_floating_wells(f, "c", "VDD") == ["w_1#"]
    text = f.read_text()
    assert "w_1#" not in text.split("\n", 2)[2]
    assert "X0 Y A VDD VDD sg13_lv_pmos" in text and "C1 VDD Y 0.1f" in text
    assert "C0 " not in text                                 # VDD-VDD cap dropped
    assert extract.floating_wells(f, "c") == []
