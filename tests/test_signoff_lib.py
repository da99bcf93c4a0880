"""Sign-off of the library itself (build/lib.gds, cdl/<cell>.cdl).

The library is drawn from source first (conftest's lib_gds); without the kit
these tests fail with `nokit`.  Kit runs go to build/run/<step>/<cell>/.
"""
import re
from pathlib import Path

import klayout.db as db
import pytest

from cideq.signoff import library, lvs, run_dir_for, xor

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "build" / "lib.gds"
CDL = ROOT / "cdl"
TAP = "cideq_tap"


@pytest.fixture(scope="module")
def cells(lib_gds):
    """The library, drawn from source by the session fixture (build/lib.gds)."""
    assert lib_gds == LIB
    return library.library_cells(LIB, TAP)


def test_no_cell_is_a_kit_cell(cells):
    assert xor.kit_twins(LIB, cells=cells + [TAP]) == []


def test_drc_tapwrapped_cells_and_array(cells):
    res = library.signoff(LIB, CDL, TAP, cells, steps=("drc",))
    assert res["ok"], library.format_report(res)


def test_lvs_tapwrapped_cells(cells):
    res = library.signoff(LIB, CDL, TAP, cells, steps=("lvs",))
    assert res["ok"], library.format_report(res)


# ---- the same LVS must fail on damaged copies (written here, into tmp_path)


def _damaged(tmp_path, cell, edit):
    lay = db.Layout()
    lay.read(str(LIB))
    edit(lay, lay.cell(cell))
    out = tmp_path / "damaged.gds"
    lay.write(str(out))
    return out


def _lvs(gds, cell, case, cdl=None, companion=None):
    return lvs.lvs_tapwrapped(gds, cell, TAP, cdl or CDL / f"{cell}.cdl",
                              run_dir=run_dir_for("lvs", f"test_lib_{case}"),
                              tap_cdl=CDL / f"{TAP}.cdl", companion=companion)


def _erase(lay, cell, ld, pick):
    li = lay.find_layer(*ld)
    victims = [s for s in cell.shapes(li).each() if pick(s.bbox())]
    assert victims, f"nothing to erase on {ld} in {cell.name}"
    for s in victims:
        cell.shapes(li).erase(s)


def test_lvs_fails_without_inverter_gate_contact(cells, tmp_path):
    # the one Cont between GatPoly and the A pin (the only Cont over GatPoly)
    def edit(lay, c):
        gate = db.Region(c.begin_shapes_rec(lay.find_layer(5, 0)))
        _erase(lay, c, (6, 0), lambda b: not gate.interacting(db.Region(b)).is_empty())
    ok, summary = _lvs(_damaged(tmp_path, "cideq_inv_1", edit), "cideq_inv_1", "nocont")
    assert not ok, summary


def test_lvs_fails_on_swapped_stack_gates(cells, tmp_path):
    text = (CDL / "cideq_tspc_div2.cdl").read_text()
    bad = re.sub(r"^(MN3 B) CK (n2)", r"\1 A \2", text, flags=re.M)
    bad = re.sub(r"^(MN2 n2) A (VSS)", r"\1 CK \2", bad, flags=re.M)
    assert bad != text, "tspc schematic changed: update this test's swap"
    cdl = tmp_path / "cideq_tspc_div2.cdl"
    cdl.write_text(bad)
    ok, summary = _lvs(LIB, "cideq_tspc_div2", "swapped", cdl=cdl)
    assert not ok, summary


def test_lvs_fails_on_a_shorted_fill(cells, tmp_path):
    def edit(lay, c):
        c.shapes(lay.find_layer(8, 0)).insert(db.Box(160, 0, 320, 5040))
    ok, summary = _lvs(_damaged(tmp_path, "cideq_fill_1", edit), "cideq_fill_1", "fillshort",
                       companion=("cideq_inv_1", CDL / "cideq_inv_1.cdl"))
    assert not ok, summary


def test_lvs_fails_when_the_tap_has_no_ptap(cells, tmp_path):
    # without the ptap the NMOS body floats again
    def edit(lay, c):
        _erase(lay, c, (1, 0), lambda b: b.bottom < 0)
    ok, summary = _lvs(_damaged(tmp_path, TAP, edit), "cideq_inv_1", "noptap")
    assert not ok, summary
