"""Inputs for the plumbing every check shares (tests/test_check_plumbing.py), made by script.

* sliver_row   a row `cideq_tap | cideq_fill_1 × FILLS` with one N+ Activ sliver SLIVER_W wide
               at x = SLIVER_X, beyond tall.tap_distance of the tap's ptap: rule tall.d must
               mark exactly that sliver (the marker is compared with the shape, to the nm).
               Intact twin: the sliver moved SLIVER_W to the left, inside the reach.
* foreign      a library copy with one extra shape on each (layer, datatype) given.
* not_gds      a text file named like a GDS.
* gds_named    a GDS copy under another name (e.g. x.lyrdb: a report path that is an input).
"""
import shutil
from pathlib import Path

import klayout.db as db

from cideq.rules import Rules

R = Rules()
SLIVER_X = 15480                    # nm: tap ptap edge (0.48 µm) + tall.tap_distance (15 µm)
SLIVER_W = 5                        # nm
SLIVER_Y = (740, 1440)              # nm: the NMOS band (docs/template.md n_bot, n_top)
FILLS = 40


def _li(ly, name):
    return ly.layer(*R.layer(name))


def sliver_row(lib_gds, out: Path, damage=True):
    """(path, top cell name, the sliver as a db.Box in nm)."""
    ly = db.Layout()
    ly.read(str(lib_gds))
    top = ly.create_cell("row_sliver" if damage else "row_sliver_ok")
    bnd = _li(ly, "prBoundary.boundary")
    tap, fill = ly.cell("cideq_tap"), ly.cell("cideq_fill_1")
    x = 0
    for c in [tap] + [fill] * FILLS:
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(x, 0)))
        x += c.bbox_per_layer(bnd).width()
    top.shapes(bnd).insert(db.Box(0, 0, x, R.nm("tall.height")))
    x0 = SLIVER_X if damage else SLIVER_X - SLIVER_W
    sliver = db.Box(x0, SLIVER_Y[0], x0 + SLIVER_W, SLIVER_Y[1])
    top.shapes(_li(ly, "Activ")).insert(sliver)
    for c in [c for c in ly.top_cells() if c.name != top.name]:
        c.prune_cell()
    ly.write(str(out))
    return out, top.name, sliver


def ptap_right_edge(lib_gds):
    """Right edge (nm) of cideq_tap's ptap (Activ ∩ pSD outside NWell)."""
    ly = db.Layout()
    ly.read(str(lib_gds))
    c = ly.cell("cideq_tap")
    reg = lambda n: db.Region(c.begin_shapes_rec(_li(ly, n))).merged()
    return ((reg("Activ") & reg("pSD")) - reg("NWell")).bbox().right


def foreign(lib_gds, out: Path, layers=((250, 0),)):
    ly = db.Layout()
    ly.read(str(lib_gds))
    top = ly.top_cells()[0]
    for l, d in layers:
        top.shapes(ly.layer(l, d)).insert(db.Box(0, 0, 10, 10))
    ly.write(str(out))
    return out


def not_gds(out: Path):
    out.write_text("this is not a GDS\n")
    return out


def gds_named(lib_gds, out: Path):
    shutil.copyfile(lib_gds, out)
    return out
