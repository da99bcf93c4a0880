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

def test_pair_array_every_pair_every_orientation(lib, tmp_path):
    cells = ["inv_1_notap", "nand2_1_notap"]
    out = drc.pair_array(lib, cells, "tap", tmp_path / "a.gds", row_width=12.0)
    lay = db.Layout()
    lay.read(str(out))
    top = lay.cell("cideq_array")
    width = {"tap": 480, "inv_1_notap": 1440, "nand2_1_notap": 1920}
    rows = {}
    for i in top.each_inst():
        c = lay.cell(i.cell_index)
        b = drc.boundary_box(lay, c).transformed(i.trans)      # the placed boundary
        o = str(i.trans).split()[0]                             # r0 m90 (R0 row), m0 r180 (MX)
        rows.setdefault(b.bottom, []).append((b.left, c.name, o, o in ("m0", "r180")))
    ys = sorted(rows)
    assert ys == [k * H for k in range(len(ys))] and len(ys) >= 2
    seen_pairs, seen_orient = set(), set()
    for k, y in enumerate(ys):
        row = sorted(rows[y])
        assert all(d == (k % 2 == 1) for _, _, _, d in row)   # rows alternate R0 / MX
        x = 0
        for px, n, o, _ in row:                                  # abutted, no gaps
            assert px == x, (k, row)
            x += width[n]
        names = [n for _, n, _, _ in row]
        assert names[0] == "tap" and names[-1] == "tap"
        for a, b in zip(row, row[1:]):
            if a[1] != "tap" and b[1] != "tap":
                flip = ("m90", "r180")
                seen_pairs.add((a[1], a[2] in flip, b[1], b[2] in flip))
        seen_orient |= {(n, o) for _, n, o, _ in row if n != "tap"}
        run = 0                                                  # two cells between taps
        for _, n, _, _ in row:
            run = 0 if n == "tap" else run + 1
            assert run <= 2
    want = {(a, fa, b, fb) for a in cells for b in cells for fa in (False, True)
            for fb in (False, True)}
    assert seen_pairs == want
    assert seen_orient == {(c, o) for c in cells for o in ("r0", "m90", "m0", "r180")}
    assert drc.boundary_box(lay, top).height() == len(ys) * H


def test_pair_array_rejects_height_mismatch(tmp_path):
    gds = st.kit_cells(["sg13g2_inv_1"], tmp_path / "k.gds")
    lay = db.Layout()
    lay.read(str(gds))
    t = lay.create_cell("short_tap")
    t.shapes(lay.layer(189, 4)).insert(db.Box(0, 0, 480, 3000))
    lay.write(str(gds))
    with pytest.raises(ValueError, match="height"):
        drc.pair_array(gds, ["sg13g2_inv_1"], "short_tap", tmp_path / "a.gds")

def test_tapwrapped_cell_is_drc_clean(lib, tmp_path):
    out = drc.tap_wrap(lib, "inv_1_notap", "tap", tmp_path / "w.gds")
    assert drc.run_drc(out, "inv_1_notap_tapwrap", run_dir_for("drc", "test_tapwrap_clean")) == {}

def test_array_is_drc_clean(lib, tmp_path):
    out = drc.pair_array(lib, ["inv_1_notap", "nand2_1_notap"], "tap", tmp_path / "a.gds")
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
