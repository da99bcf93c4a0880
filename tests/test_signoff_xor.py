"""cideq.signoff.xor: no cell of ours may equal a kit standard cell.

The copies below are written by script into tmp_path (no GDS is committed).
"""
import klayout.db as db
import pytest

from cideq import kit
from cideq.signoff import xor

import signoff_standins as st


def _kit_layout():
    src = db.Layout()
    src.read(str(kit.path(kit.STDCELL_GDS)))
    return src


def test_nokit_is_reported(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    xor._kit_table.cache_clear()
    lay = db.Layout()
    lay.create_cell("x")
    lay.write(str(tmp_path / "x.gds"))
    with pytest.raises(kit.NoKit, match="nokit"):
        xor.kit_twins(tmp_path / "x.gds")


def test_renamed_kit_inverter_is_found(tmp_path):
    src = _kit_layout()
    lay = db.Layout()
    lay.dbu = src.dbu
    lay.create_cell("cideq_inv_1").copy_tree(src.cell("sg13g2_inv_1"))
    lay.write(str(tmp_path / "copy.gds"))
    assert xor.kit_twins(tmp_path / "copy.gds") == [("cideq_inv_1", "sg13g2_inv_1", "origin")]


def test_moved_and_flipped_copies_are_found(tmp_path):
    src = _kit_layout()
    lay = db.Layout()
    lay.dbu = src.dbu
    inv = lay.create_cell("a")
    inv.copy_tree(src.cell("sg13g2_inv_1"))
    moved = lay.create_cell("moved")
    moved.insert(db.CellInstArray(inv.cell_index(), db.Trans(db.Trans.R0, 12345, -678)))
    flipped = lay.create_cell("flipped")
    flipped.insert(db.CellInstArray(inv.cell_index(), db.Trans(db.Trans.M0, 0, st.H)))
    lay.write(str(tmp_path / "copies.gds"))
    got = xor.kit_twins(tmp_path / "copies.gds", cells=["moved", "flipped"])
    assert ("moved", "sg13g2_inv_1", "bbox") in got
    assert [g[:2] for g in got if g[0] == "flipped"] == [("flipped", "sg13g2_inv_1")]


def test_near_copies_are_not_twins(tmp_path):
    # one Metal1 shape 5 nm wider, or the tie stripes cut out: not equal
    src = _kit_layout()
    lay = db.Layout()
    lay.dbu = src.dbu
    c = lay.create_cell("almost")
    c.copy_tree(src.cell("sg13g2_inv_1"))
    li = lay.find_layer(8, 0)
    s = next(iter(c.shapes(li).each()))
    c.shapes(li).insert(s.bbox().enlarged(5, 0))
    lay.write(str(tmp_path / "almost.gds"))
    assert xor.kit_twins(tmp_path / "almost.gds") == []
    assert xor.kit_twins(st.standins(tmp_path / "st")) == []


def test_every_kit_cell_finds_itself_only():
    gds = kit.path(kit.STDCELL_GDS)
    got = xor.kit_twins(gds, orientations=False)
    lay = db.Layout()
    lay.read(str(gds))
    assert sorted(got) == sorted((c.name, c.name, "origin") for c in lay.each_cell())
