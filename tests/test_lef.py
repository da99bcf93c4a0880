"""cideq.lef: LEF writer and the LEF-vs-GDS pin check."""
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cideq import lef
from cideq.rules import Rules

ROOT = Path(__file__).resolve().parents[1]
DAMAGE = ROOT / "tests" / "cases" / "lef_pin_moved.py"
LIB_GDS = ROOT / "build" / "lib.gds"
LIB_LIB = ROOT / "lib" / "cideq_tall_typ_1p20V_27C.lib"
LIB_LEF = ROOT / "lef" / "cideq_tall.lef"

W, H = 480, 5040          # site width, row height in nm
LIBERTY = """library (t) {
  /* comment with pin (X) { direction : output ; } */
  cell (t_inv) {
    pin (A) { direction : input ; capacitance : 0.001 ; }
    pin (Y) { direction : output ; function : "!A" ; }
  }
  cell (t_div) {
    pin (CK) { direction : input ; clock : true ; }
    pin (Q) { direction : "output" ; }
  }
}
"""


def _box(cell, ld, l, b, r, t):
    cell.shapes(cell.layout().layer(*ld)).insert(db.Box(l, b, r, t))


def _label(cell, ld, name, x, y):
    cell.shapes(cell.layout().layer(*ld)).insert(db.Text(name, db.Trans(x, y)))


def _rails(cell, sites):
    r = Rules()
    w = sites * W
    for ld in (r.layer("Metal1"), r.layer("Metal1.pin")):
        _box(cell, ld, 0, -160, w, 160)
        _box(cell, ld, 0, H - 160, w, H + 160)
    _label(cell, r.layer("Metal1.text"), "VSS", w // 2, 0)
    _label(cell, r.layer("Metal1.text"), "VDD", w // 2, H)
    _box(cell, r.layer("prBoundary.boundary"), 0, 0, w, H)


def _pin(cell, name, x, y, ld="Metal1"):
    r = Rules()
    for l in (r.layer(ld), r.layer(ld + ".pin")):
        _box(cell, l, x - 160, y - 160, x + 160, y + 160)
    _label(cell, r.layer(ld + ".text"), name, x, y)


def make_lib(path):
    """A three-cell library on the tall template."""
    r = Rules()
    ly = db.Layout()
    ly.dbu = 0.001
    tap = ly.create_cell("t_tap")
    _rails(tap, 2)
    fill = ly.create_cell("t_fill_1")
    _rails(fill, 1)
    inv = ly.create_cell("t_inv")
    _rails(inv, 3)
    _pin(inv, "A", 240, 4 * 420)
    _pin(inv, "Y", 1200, 6 * 420)
    _box(inv, r.layer("Metal1"), 400, 160, 560, 1400)            # obs: an internal wire
    div = ly.create_cell("t_div")
    _rails(div, 4)
    _pin(div, "CK", 240, 2 * 420)
    _pin(div, "Q", 1680, 8 * 420)
    _box(div, r.layer("Metal1"), 1520, 3360, 1840, 3600)         # Q's metal beyond its pin shape
    _box(div, r.layer("Via1"), 670, 2000, 860, 2190)
    _box(div, r.layer("Metal2"), 620, 1900, 910, 3000)
    ly.write(str(path))
    return path


@pytest.fixture
def lib(tmp_path):
    gds = make_lib(tmp_path / "t.gds")
    liberty = tmp_path / "t.lib"
    liberty.write_text(LIBERTY)
    return gds, liberty


def test_liberty_pins(lib):
    pins = lef.read_liberty_pins(lib[1])
    assert pins == {"t_inv": {"A": ("input", False), "Y": ("output", False)},
                    "t_div": {"CK": ("input", True), "Q": ("output", False)}}


def test_lef_content(lib, tmp_path):
    gds, liberty = lib
    out = lef.write_lef(gds, tmp_path / "t.lef", "CideqTallSite", liberty=liberty, site_size=(0.48, 5.04))
    text = out.read_text()
    assert "SITE CideqTallSite\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.480 BY 5.040 ;\nEND CideqTallSite" in text
    # macros sorted by name, with class, size and site
    assert [l.split()[1] for l in text.splitlines() if l.startswith("MACRO")] == ["t_div", "t_fill_1", "t_inv", "t_tap"]
    assert "MACRO t_tap\n  CLASS CORE WELLTAP ;" in text
    assert "MACRO t_fill_1\n  CLASS CORE SPACER ;" in text
    assert "MACRO t_inv\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  FOREIGN t_inv 0 0 ;\n  SIZE 1.440 BY 5.040 ;\n" \
           "  SYMMETRY X Y ;\n  SITE CideqTallSite ;" in text
    assert "  PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;\n    SHAPE ABUTMENT ;\n    PORT\n      LAYER Metal1 ;\n" \
           "        RECT 0.000 4.880 1.440 5.200 ;" in text
    assert "  PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;\n    SHAPE ABUTMENT ;" in text
    assert "  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal1 ;\n" \
           "        RECT 0.080 1.520 0.400 1.840 ;" in text
    assert "  PIN CK\n    DIRECTION INPUT ;\n    USE CLOCK ;" in text
    assert "  PIN Q\n    DIRECTION OUTPUT ;" in text
    # Q's metal beyond its pin shape is part of Q's PORT (same net), not OBS
    div = text.split("MACRO t_div")[1].split("END t_div")[0]
    q_port = div.split("  PIN Q\n")[1].split("  END Q")[0]
    assert "1.840 3.600 ;" in q_port
    # OBS: metal of no pin's net, Via1, Metal2
    obs = div.split("  OBS\n")[1]
    assert "LAYER Metal1" not in obs
    assert "LAYER Via1 ;\n      RECT 0.670 2.000 0.860 2.190 ;" in obs
    assert "LAYER Metal2 ;\n      RECT 0.620 1.900 0.910 3.000 ;" in obs
    inv = text.split("MACRO t_inv")[1].split("END t_inv")[0]
    assert "RECT 0.400 0.160 0.560 1.400 ;" in inv
    assert "  OBS" not in text.split("MACRO t_tap")[1]


def test_lef_is_deterministic(lib, tmp_path):
    gds, liberty = lib
    a = lef.lef_text(gds, liberty=liberty, site_size=(0.48, 5.04))
    b = lef.lef_text(gds, liberty=liberty, site_size=(0.48, 5.04))
    assert a == b


def test_direction_table_overrides(lib):
    gds, _ = lib
    text = lef.lef_text(gds, site_size=(0.48, 5.04),
                        directions={"t_inv": {"A": "input", "Y": "output"}, "t_div": {"CK": "input", "Q": "output"}})
    assert "  PIN Y\n    DIRECTION OUTPUT ;" in text


def test_missing_direction_is_an_error(lib):
    with pytest.raises(lef.LefError, match="no direction for pin"):
        lef.lef_text(lib[0], site_size=(0.48, 5.04))


def test_uncharacterized_cell_takes_the_generator_table(lib, tmp_path):
    """A cell the Liberty does not have takes its directions from the table (USE SIGNAL); a
    cell the Liberty has never does, even for a pin the Liberty lacks."""
    gds, liberty = lib
    only_inv = tmp_path / "inv.lib"
    only_inv.write_text(LIBERTY.replace("cell (t_div)", "cell (t_other)"))
    table = {"t_div": {"CK": "INPUT", "Q": "OUTPUT"}, "t_inv": {"A": "OUTPUT", "Y": "OUTPUT"}}
    text = lef.lef_text(gds, site_size=(0.48, 5.04), liberty=only_inv, uncharacterized=table)
    div = text[text.index("MACRO t_div"):text.index("END t_div")]
    inv = text[text.index("MACRO t_inv"):text.index("END t_inv")]
    assert "  PIN CK\n    DIRECTION INPUT ;\n    USE SIGNAL ;" in div
    assert "  PIN A\n    DIRECTION INPUT ;" in inv          # from the Liberty, not the table
    with pytest.raises(lef.LefError, match="t_div: no direction for pin Q"):
        lef.lef_text(gds, site_size=(0.48, 5.04), liberty=only_inv,
                     uncharacterized={"t_div": {"CK": "INPUT"}})
    no_a = tmp_path / "no_a.lib"
    no_a.write_text(LIBERTY.replace("pin (A) { direction : input ; capacitance : 0.001 ; }", ""))
    with pytest.raises(lef.LefError, match="t_inv: no direction for pin A"):
        lef.lef_text(gds, site_size=(0.48, 5.04), liberty=no_a, uncharacterized=table)


def test_generator_pins_are_the_cells_tables():
    pins = lef.generator_pins(ROOT / "cells")
    assert pins["cideq_tspc_div23"] == {"CK": "INPUT", "MC": "INPUT", "Q": "OUTPUT"}
    assert pins["cideq_inv_1"] == {"A": "INPUT", "Y": "OUTPUT"}
    assert pins["cideq_tap"] == {}


def test_unlabelled_pin_is_an_error(lib, tmp_path):
    ly = db.Layout()
    ly.read(str(lib[0]))
    c = ly.cell("t_inv")
    _box(c, Rules().layer("Metal1.pin"), 600, 3000, 760, 3200)
    ly.write(str(tmp_path / "bad.gds"))
    with pytest.raises(lef.LefError, match="has no label"):
        lef.lef_text(tmp_path / "bad.gds", liberty=lib[1], site_size=(0.48, 5.04))


def test_off_site_height_is_an_error(lib):
    with pytest.raises(lef.LefError, match="site height"):
        lef.lef_text(lib[0], liberty=lib[1], site_size=(0.48, 3.78))


def test_pin_check_clean(lib, tmp_path):
    gds, liberty = lib
    out = lef.write_lef(gds, tmp_path / "t.lef", liberty=liberty, site_size=(0.48, 5.04))
    assert lef.lef_pin_check(gds, out) == []


def test_damaged_copy_is_caught(lib, tmp_path):
    gds, liberty = lib
    good = lef.write_lef(gds, tmp_path / "t.lef", liberty=liberty, site_size=(0.48, 5.04))
    bad = tmp_path / "bad.lef"
    res = subprocess.run([sys.executable, str(DAMAGE), str(good), str(bad)], capture_output=True, text=True,
                         check=True)
    macro, pin = res.stdout.split()
    assert (macro, pin) == ("t_div", "CK")
    problems = lef.lef_pin_check(gds, bad)
    assert len(problems) == 1 and problems[0].startswith("t_div: LEF pin CK RECT 0.080 1.100 0.400 1.420")


def test_damaged_named_pin_and_missing_pin(lib, tmp_path):
    gds, liberty = lib
    good = lef.write_lef(gds, tmp_path / "t.lef", liberty=liberty, site_size=(0.48, 5.04))
    bad = tmp_path / "bad.lef"
    subprocess.run([sys.executable, str(DAMAGE), str(good), str(bad), "t_inv", "VDD"], check=True,
                   capture_output=True)
    assert any("t_inv: LEF pin VDD" in p for p in lef.lef_pin_check(gds, bad))
    text = good.read_text()
    start = text.index("  PIN Y")
    cut = text[:start] + text[text.index("  END Y\n", start) + len("  END Y\n"):]
    bad.write_text(cut)
    assert lef.lef_pin_check(gds, bad) == ["t_inv: GDS pin Y not in the LEF"]


# ---------------------------------------------------------------- the real library
@pytest.fixture
def needs_lib(lib_gds):
    """The library drawn from source (build/lib.gds) and the committed Liberty."""
    assert LIB_LIB.exists(), f"{LIB_LIB} is not committed"
    return lib_gds


def test_committed_lef_regenerates_byte_for_byte(needs_lib, tmp_path):
    out = lef.write_library_lef(LIB_GDS, tmp_path / "cideq_tall.lef", LIB_LIB, ROOT / "cells")
    assert LIB_LEF.exists(), "lef/cideq_tall.lef is not committed"
    assert out.read_bytes() == LIB_LEF.read_bytes()


def test_committed_lef_pins_on_gds_pins(needs_lib, tmp_path):
    assert lef.lef_pin_check(LIB_GDS, LIB_LEF) == []
    bad = tmp_path / "bad.lef"
    subprocess.run([sys.executable, str(DAMAGE), str(LIB_LEF), str(bad)], check=True, capture_output=True)
    assert lef.lef_pin_check(LIB_GDS, bad), "a pin moved by one track was not caught"


def test_every_signal_pin_on_a_track_crossing(needs_lib):
    """Each signal pin covers an M1 track (y = k*0.42) x M2 track (x = 0.24 + k*0.48) crossing."""
    r = Rules()
    p1, p2 = r.nm("LEF.Metal1.pitch"), r.nm("tall.site_width")
    o2 = r.nm("tall.m2_track_offset")
    for name, m in lef.read_lef(LIB_LEF).items():
        for pin, rects in m["pins"].items():
            if pin in lef.POWER:
                continue
            hit = False
            for _, (x1, y1, x2, y2) in rects:
                xs = [x for x in range(o2, round(x2 * 1000) + 1, p2) if x >= round(x1 * 1000)]
                ys = [y for y in range(0, round(y2 * 1000) + 1, p1) if y >= round(y1 * 1000)]
                hit = hit or (xs and ys)
            assert hit, f"{name}.{pin} covers no track crossing"


# ---------------------------------------------------------------- pin access
def test_pin_access_points(lib, tmp_path):
    gds, liberty = lib
    out = lef.write_lef(gds, tmp_path / "t.lef", liberty=liberty, site_size=(0.48, 5.04))
    acc = lef.pin_access(out)
    assert acc["t_tap"] == {}
    assert (0.24, 1.68, "via1") in acc["t_inv"]["A"]
    assert (1.2, 2.52, "via1") in acc["t_inv"]["Y"]
    assert (0.24, 0.84, "via1") in acc["t_div"]["CK"]
    assert lef.pin_access_problems(out) == []


def test_pin_under_metal2_has_no_access(lib, tmp_path):
    """A Metal2 wire of the cell over a pin's only track crossing (tspc_div2's CK, first draft)."""
    gds, liberty = lib
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell("t_inv")
    _box(c, Rules().layer("Metal2"), 90, 1500, 700, 2300)      # over A's crossing at y 1.68
    ly.write(str(tmp_path / "m2.gds"))
    out = lef.write_lef(tmp_path / "m2.gds", tmp_path / "t.lef", liberty=liberty, site_size=(0.48, 5.04))
    assert lef.pin_access(out)["t_inv"]["A"] == []
    assert lef.pin_access_problems(out) == [
        "t_inv: pin A has no on-grid access point (Metal1 x Metal2 track crossing with a clean Via1, "
        "or Metal2 track over a Metal2 pin)"]


def test_metal2_pin_is_access(lib, tmp_path):
    gds, liberty = lib
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell("t_inv")
    r = Rules()
    _box(c, r.layer("Metal2"), 90, 1500, 700, 2300)
    _box(c, r.layer("Metal2.pin"), 90, 1500, 700, 2300)
    _label(c, r.layer("Metal2.text"), "A", 500, 1900)
    ly.write(str(tmp_path / "m2.gds"))
    out = lef.write_lef(tmp_path / "m2.gds", tmp_path / "t.lef", liberty=liberty, site_size=(0.48, 5.04))
    assert "LAYER Metal2 ;\n        RECT 0.090 1.500 0.700 2.300 ;" in out.read_text()
    assert any(how == "m2" for _, _, how in lef.pin_access(out)["t_inv"]["A"])
    assert lef.lef_pin_check(tmp_path / "m2.gds", out) == []


def test_every_signal_pin_has_access(needs_lib):
    assert lef.pin_access_problems(LIB_LEF) == []
