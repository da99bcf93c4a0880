"""cideq.signoff.lvs: kit LVS runner and the tap-wrapped LVS of tapless cells.

Stand-ins (tests/signoff_standins.py) are kit cells with their body ties cut
out plus a tap cell made of those ties, i.e. cells built like ours.  The
verdict must come from the log, so every failing case below is one where
run_lvs.py itself exits 0.  Kit runs go to build/run/lvs/test_<case>/.
"""
import re

import klayout.db as db
import pytest

from cideq import kit
from cideq.signoff import SignoffError, run_dir_for
from cideq.signoff import lvs

import signoff_standins as st


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    d = tmp_path_factory.mktemp("standin")
    return st.standins(d), d


def _run(lib_gds, cell, cdl, case, **kw):
    ok, summary = lvs.lvs_tapwrapped(lib_gds, cell, "tap", cdl, run_dir=run_dir_for("lvs", case), **kw)
    return ok, summary


def test_nokit_is_reported(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "x.gds").write_bytes(b"")
    (tmp_path / "x.cdl").write_text(".SUBCKT x\n.ENDS\n")
    with pytest.raises(kit.NoKit, match="nokit"):
        lvs.run_lvs(tmp_path / "x.gds", tmp_path / "x.cdl", "x", tmp_path / "run")


def test_wrapper_cdl(tmp_path):
    cdl = tmp_path / "c.cdl"
    cdl.write_text("* c\n.SUBCKT c Y A\n+ VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ENDS\n")
    text = lvs.tapwrap_cdl("c", cdl, "t", tmp_path / "w.cdl").read_text()
    assert ".SUBCKT t VDD VSS\n.ENDS" in text
    assert ".SUBCKT c__sch Y A VDD VSS" in text and "MN0 Y A VSS VSS" in text
    assert ".SUBCKT c_tapwrap Y A VDD VSS" in text
    assert re.search(r"^XCELL Y A VDD VSS c__sch$", text, re.M)
    assert len(re.findall(r"^XTAP[LR] VDD VSS t$", text, re.M)) == 2


def test_deviceless_cell_needs_a_companion(tmp_path):
    cdl = tmp_path / "f.cdl"
    cdl.write_text("* fill\n.SUBCKT f VDD VSS\n.ENDS f\n")
    assert not lvs.has_devices(lvs.read_subckt(cdl)[2])
    assert lvs.has_devices(".SUBCKT c A\nMN0 A A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n")
    with pytest.raises(ValueError, match="companion"):
        lvs.lvs_tapwrapped(tmp_path / "none.gds", "f", "t", cdl)
    text = lvs.tapwrap_cdl("f", cdl, "t", tmp_path / "w.cdl", companions=[("f2", _inv(tmp_path))]).read_text()
    assert ".SUBCKT f_tapwrap VDD VSS Y A" in text
    assert re.search(r"^XCOMP1 Y A VDD VSS f2__sch$", text, re.M)


def _inv(tmp_path):
    p = tmp_path / "f2.cdl"
    p.write_text(".SUBCKT f2 Y A VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ENDS\n")
    return p


def test_correct_cells_pass(lib):
    gds, d = lib
    for cell in ("inv_1_notap", "nand2_1_notap"):
        ok, summary = _run(gds, cell, d / f"{cell}.cdl", f"test_ok_{cell}")
        assert ok, summary


def test_swapped_inputs_fail(lib, tmp_path):
    gds, d = lib
    text = (d / "nand2_1_notap.cdl").read_text()
    swap = {"A": "B", "B": "A"}
    bad = re.sub(r"^(M\S+ \S+) ([AB]) ", lambda m: f"{m.group(1)} {swap[m.group(2)]} ", text, flags=re.M)
    assert bad != text
    (tmp_path / "nand2_1_notap.cdl").write_text(bad)
    ok, summary = _run(gds, "nand2_1_notap", tmp_path / "nand2_1_notap.cdl", "test_swapped")
    assert not ok, summary
    assert "pin A/B (names differ)" in summary, summary


def test_removed_gate_contact_fails(lib, tmp_path):
    gds, d = lib
    bad = st.drop_contact(gds, "inv_1_notap", tmp_path / "nocont.gds", near=(475, 1685))
    ok, summary = _run(bad, "inv_1_notap", d / "inv_1_notap.cdl", "test_nocont")
    assert not ok, summary


def test_wrong_width_fails(lib, tmp_path):
    gds, d = lib
    text = (d / "inv_1_notap.cdl").read_text().replace("w=740.00n", "w=0.84u")
    (tmp_path / "inv_1_notap.cdl").write_text(text)
    ok, summary = _run(gds, "inv_1_notap", tmp_path / "inv_1_notap.cdl", "test_width")
    assert not ok, summary


def test_lone_tapless_cell_fails(lib):
    # what the wrapper is for: alone, the NMOS/PMOS bodies are floating nets
    gds, d = lib
    ok, summary = lvs.run_lvs(gds, d / "inv_1_notap.cdl", "inv_1_notap",
                              run_dir_for("lvs", "test_lone_tapless"))
    assert not ok, summary


def test_same_name_subckt_cannot_match(lib, tmp_path):
    # measured fact behind the __sch rename: kept as its own circuit, the
    # tapless cell has two extra pins (substrate, NWell) and never matches
    gds, d = lib
    from cideq.signoff.drc import tap_wrap
    run = run_dir_for("lvs", "test_same_name")
    run.mkdir(parents=True, exist_ok=True)
    w = tap_wrap(gds, "inv_1_notap", "tap", run / "w.gds")
    cdl = lvs.tapwrap_cdl("inv_1_notap", d / "inv_1_notap.cdl", "tap", tmp_path / "w.cdl")
    cdl.write_text(cdl.read_text().replace("inv_1_notap" + lvs.SCH_SUFFIX, "inv_1_notap"))
    ok, summary = lvs.run_lvs(w, cdl, "inv_1_notap_tapwrap", run)
    assert not ok, summary
    assert "inv_1_notap/INV_1_NOTAP: NOMATCH" in summary, summary


def test_crash_is_an_error(lib):
    gds, d = lib
    with pytest.raises(SignoffError):
        lvs.run_lvs(gds, d / "inv_1_notap.cdl", "no_such_cell", run_dir_for("lvs", "test_crash"))
