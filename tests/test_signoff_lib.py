"""Sign-off of the library itself (build/lib.gds, cdl/<cell>.cdl).

Needs the library built first; without it these tests fail with `nolib`, and
without the kit with `nokit`.  Kit runs go to build/run/<step>/<cell>/.
"""
from pathlib import Path

import pytest

from cideq.signoff import library, xor

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "build" / "lib.gds"
CDL = ROOT / "cdl"
TAP = "cideq_tap"


@pytest.fixture(scope="module")
def cells():
    if not LIB.is_file():
        pytest.fail(f"nolib: {LIB} is not built (draw the library first)")
    return library.library_cells(LIB, TAP)


def test_no_cell_is_a_kit_cell(cells):
    assert xor.kit_twins(LIB, cells=cells + [TAP]) == []


def test_drc_tapwrapped_cells_and_array(cells):
    res = library.signoff(LIB, CDL, TAP, cells, steps=("drc",))
    assert res["ok"], library.format_report(res)


def test_lvs_tapwrapped_cells(cells):
    res = library.signoff(LIB, CDL, TAP, cells, steps=("lvs",))
    assert res["ok"], library.format_report(res)
