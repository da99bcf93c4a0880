"""The "no kit cell copied" check: XOR of every cell of ours against every kit cell.

A cell of ours is a kit twin when, after one of the alignments below, the
XOR of its flattened, merged Activ (1/0), GatPoly (5/0) and Metal1 (8/0) with
those of a kit cell of sg13g2_stdcell.gds is empty on all three layers.

Alignments tried, each for the cell as drawn and (orientations=True) for its
seven other orientations (R90/R180/R270 and the mirrors):
  "origin"  cells' own origins on each other (both placed at (0, 0));
  "bbox"    lower-left corners of the bboxes of the three compared layers on
            each other.  Two geometries equal up to a shift have equal bboxes,
            so this one finds a copy moved by any offset.
A prefilter (per-layer area and bbox size, which any equal pair must share)
skips almost every pair before a Boolean is run.
"""
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from .. import kit

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
ORIENTS = [("r0", db.Trans.R0), ("r90", db.Trans.R90), ("r180", db.Trans.R180),
           ("r270", db.Trans.R270), ("m0", db.Trans.M0), ("m45", db.Trans.M45),
           ("m90", db.Trans.M90), ("m135", db.Trans.M135)]


def _regions(layout: db.Layout, cell: db.Cell, dbu: float) -> dict:
    """{layer name: flat merged Region} in units of `dbu`."""
    out = {}
    mag = layout.dbu / dbu
    for name, (l, d) in LAYERS.items():
        li = layout.find_layer(l, d)
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        if abs(mag - 1) > 1e-9:
            r = r.transformed(db.ICplxTrans(mag))
        r.merge()
        out[name] = r
    return out


def _union_box(regs: dict) -> db.Box:
    b = db.Box()
    for r in regs.values():
        b += r.bbox()
    return b


def _signature(regs: dict):
    """What an equal cell must share whatever its shift: per-layer area and bbox size."""
    return tuple((r.area(), r.bbox().width(), r.bbox().height()) for r in regs.values())


@lru_cache(maxsize=4)
def _kit_table(kit_gds: str):
    lay = db.Layout()
    lay.read(kit_gds)
    dbu = lay.dbu
    table = []
    for c in lay.each_cell():
        regs = _regions(lay, c, dbu)
        table.append((c.name, regs, _signature(regs), _union_box(regs)))
    return dbu, table


def _empty_xor(a: dict, b: dict) -> bool:
    return all((a[n] ^ b[n]).is_empty() for n in LAYERS)


def kit_twins(gds, cells=None, kit_gds=None, orientations=True) -> list:
    """[(our cell, kit cell, alignment)] for every cell of `gds` (or of `cells`)
    whose Activ, GatPoly and Metal1 equal those of a kit standard cell.
    alignment is "origin" or "bbox", with "/<orientation>" when not r0.
    The library must give []."""
    kit_gds = str(kit_gds or kit.path(kit.STDCELL_GDS))
    dbu, table = _kit_table(kit_gds)
    lay = db.Layout()
    lay.read(str(gds))
    names = list(cells) if cells is not None else [c.name for c in lay.each_cell()]
    found = []
    for name in names:
        cell = lay.cell(name)
        if cell is None:
            raise ValueError(f"no cell {name!r} in {gds}")
        base = _regions(lay, cell, dbu)
        if all(r.is_empty() for r in base.values()):
            continue            # no geometry on any compared layer: nothing can be a copy
        for oname, rot in (ORIENTS if orientations else ORIENTS[:1]):
            t = db.Trans(rot, 0, 0)
            regs = {n: r.transformed(t) for n, r in base.items()}
            sig = _signature(regs)
            box = _union_box(regs)
            for kname, kregs, ksig, kbox in table:
                if ksig != sig:
                    continue
                tag = "" if oname == "r0" else "/" + oname
                if box == kbox and _empty_xor(regs, kregs):
                    found.append((name, kname, "origin" + tag))
                    continue
                shift = db.Trans(kbox.left - box.left, kbox.bottom - box.bottom)
                moved = {n: r.transformed(shift) for n, r in regs.items()}
                if _empty_xor(moved, kregs):
                    found.append((name, kname, "bbox" + tag))
    seen, out = set(), []
    for ours, theirs, how in found:          # first alignment found per pair
        if (ours, theirs) not in seen:
            seen.add((ours, theirs))
            out.append((ours, theirs, how))
    return out
