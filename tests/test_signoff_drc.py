"""cideq.signoff.drc: kit DRC runner (full deck), tap-wrap and abutted-array layouts.

Inputs are written by script (tests/signoff_standins.py) from kit cells; kit
runs go to build/run/drc/test_<case>/.  Without the kit every test here fails
with a message containing `nokit`.
"""
from pathlib import Path

import klayout.db as db
import pytest

from cideq import kit
from cideq.signoff import SignoffError, run_dir_for
from cideq.signoff import drc

import signoff_standins as st

H = st.H

@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    return st.standins(tmp_path_factory.mktemp("standin"))

def test_nokit_is_reported(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    gds = tmp_path / "x.gds"
    lay = db.Layout()
    lay.create_cell("x")
    lay.write(str(gds))
    with pytest.raises(kit.NoKit, match="nokit"):
        drc.run_drc(gds, "x", tmp_path / "run")

def test_tap_wrap_places_tap_cell_tap_abutted(lib, tmp_path):
    out = drc.tap_wrap(lib, "inv_1_notap", "tap", tmp_path / "w.gds")
    lay = db.Layout()
    lay.read(str(out))
    top = lay.cell("inv_1_notap_tapwrap")
    assert [c.name for c in lay.top_cells()] == ["inv_1_notap_tapwrap"]
    got = sorted((i.trans.disp.x, i.trans.disp.y, lay.cell(i.cell_index).name, i.trans.rot)
                 for i in top.each_inst())
    assert got == [(0, 0, "tap", 0), (480, 0, "inv_1_notap", 0), (480 + 1440, 0, "tap", 0)]
    assert drc.boundary_box(lay, top) == db.Box(0, 0, 480 + 1440 + 480, H)
    # the cell's pin labels are repeated at top level, moved with the cell
    texts = sorted((s.text.string, s.text.x, s.text.y)
                   for s in top.shapes(lay.find_layer(8, 25)).each())
    assert ("A", 480 + 480, 1680) in texts and ("Y", 480 + 980, 1690) in texts

def test_abut_array_rows_taps_and_mirror(lib, tmp_path):
    cells = ["inv_1_notap", "nand2_1_notap"] * 6          # 6 × 3.36 µm = 20.16 µm
    out = drc.abut_array(lib, cells, "tap", tmp_path / "a.gds", rows=2, tap_every=10.0)
    lay = db.Layout()
    lay.read(str(out))
    top = lay.cell("cideq_array")
    rows = {}
    for i in top.each_inst():
        t = i.trans
        rows.setdefault((t.disp.y, t.is_mirror()), []).append((t.disp.x, lay.cell(i.cell_index).name))
    assert sorted(rows) == [(0, False), (2 * H, True)]       # row 2: MX, origin y = 2H
    for key, row in rows.items():
        row.sort()
        names = [n for _, n in row]
        assert names[0] == "tap" and names[-1] == "tap"
        assert [n for n in names if n != "tap"] == cells
        x = 0
        for px, n in row:                                     # abutted, no gaps
            assert px == x
            x += 480 if n == "tap" else (1440 if n.startswith("inv") else 1920)
        # no stretch of non-tap cells longer than 10 µm
        run = 0
        for _, n in row:
            run = 0 if n == "tap" else run + (1440 if n.startswith("inv") else 1920)
            assert run <= 10000
    assert drc.boundary_box(lay, top).height() == 2 * H

def test_abut_array_rejects_height_mismatch(tmp_path):
    gds = st.kit_cells(["sg13g2_inv_1"], tmp_path / "k.gds")
    lay = db.Layout()
    lay.read(str(gds))
    t = lay.create_cell("short_tap")
    t.shapes(lay.layer(189, 4)).insert(db.Box(0, 0, 480, 3000))
    lay.write(str(gds))
    with pytest.raises(ValueError, match="height"):
        drc.abut_array(gds, ["sg13g2_inv_1"], "short_tap", tmp_path / "a.gds")

def test_tapwrapped_cell_is_drc_clean(lib, tmp_path):
    out = drc.tap_wrap(lib, "inv_1_notap", "tap", tmp_path / "w.gds")
    assert drc.run_drc(out, "inv_1_notap_tapwrap", run_dir_for("drc", "test_tapwrap_clean")) == {}

def test_array_is_drc_clean(lib, tmp_path):
    out = drc.abut_array(lib, ["inv_1_notap", "nand2_1_notap"], "tap", tmp_path / "a.gds", rows=2)
    assert drc.run_drc(out, "cideq_array", run_dir_for("drc", "test_array_clean")) == {}

def test_lone_tapless_cell_fails_latchup(lib):
    # the extra deck must have run: LU.a lives only in sg13g2_maximal.drc
    counts = drc.run_drc(lib, "inv_1_notap", run_dir_for("drc", "test_lone_tapless"))
    assert counts.get("LU.b", 0) >= 1 and counts.get("LU.a", 0) >= 1, counts

def test_violation_is_counted(tmp_path):
    gds = st.kit_cells(["sg13g2_inv_1"], tmp_path / "bad.gds")
    lay = db.Layout()
    lay.read(str(gds))
    lay.cell("sg13g2_inv_1").shapes(lay.layer(8, 0)).insert(db.Box(2000, 1000, 2100, 1100))
    lay.write(str(gds))
    counts = drc.run_drc(gds, "sg13g2_inv_1", run_dir_for("drc", "test_violation"))
    assert counts.get("M1.a", 0) >= 1, counts     # 0.10 µm square < M1 width 0.16

def test_crash_without_report_is_an_error(lib):
    with pytest.raises(SignoffError, match="no .lyrdb|did not complete"):
        drc.run_drc(lib, "no_such_cell", run_dir_for("drc", "test_crash"))
