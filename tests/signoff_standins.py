"""Test inputs for cideq.signoff, written by script from the kit's own cells.

The library's cells are tapless; until (and besides) them, stand-ins are cut
from kit cells: `<short>_notap` is a kit cell with its body-tie Activ stripes,
their contacts and the rail pSD removed (so its NMOS substrate and NWell
float), and `tap` is a 0.48 µm cell holding exactly such ties (ptap in pSD
under VSS, ntap in NWell under VDD).  Nothing here is committed as GDS.
"""
import re
from pathlib import Path

import klayout.db as db

from cideq import kit

H = 3780            # kit row height, nm
TIE_TOP = 150       # tie Activ stripes: y <= 150 and y >= H - 150


def kit_cells(names, out_gds):
    """Copy kit cells (with their hierarchy) into a new GDS."""
    src = db.Layout()
    src.read(str(kit.path(kit.STDCELL_GDS)))
    out = db.Layout()
    out.dbu = src.dbu
    for n in names:
        out.create_cell(n).copy_tree(src.cell(n))
    out.write(str(out_gds))
    return Path(out_gds)


def kit_subckt(name, new_name=None):
    """The kit CDL subckt of `name` (optionally renamed), as text."""
    text = kit.path(kit.STDCELL_CDL).read_text()
    m = re.search(rf"^\.SUBCKT {re.escape(name)} .*?^\.ENDS\s*$", text, re.M | re.S | re.I)
    sub = m.group(0) + "\n"
    if new_name:
        sub = sub.replace(f".SUBCKT {name} ", f".SUBCKT {new_name} ", 1)
    return sub


def _strip_ties(cell):
    lay = cell.layout()
    for ld in ((1, 0), (6, 0)):
        li = lay.find_layer(*ld)
        for s in list(cell.shapes(li).each()):
            b = s.bbox()
            if b.top <= TIE_TOP or b.bottom >= H - TIE_TOP:
                cell.shapes(li).erase(s)
    li = lay.find_layer(14, 0)
    for s in list(cell.shapes(li).each()):
        if s.bbox().top <= 180:          # the pSD stripe over the ptap
            cell.shapes(li).erase(s)


def _tap(lay):
    t = lay.create_cell("tap")
    ins = lambda ld, box: t.shapes(lay.layer(*ld)).insert(box)
    ins((31, 0), db.Box(-240, 1750, 720, 4170))
    ins((1, 0), db.Box(0, -150, 480, 150))
    ins((1, 0), db.Box(0, H - 150, 480, H + 150))
    ins((14, 0), db.Box(-70, -180, 550, 240))
    ins((6, 0), db.Box(160, -80, 320, 80))
    ins((6, 0), db.Box(160, H - 80, 320, H + 80))
    for ld in ((8, 0), (8, 2)):
        ins(ld, db.Box(0, -220, 480, 220))
        ins(ld, db.Box(0, H - 220, 480, H + 220))
    t.shapes(lay.layer(8, 25)).insert(db.Text("VSS", db.Trans(240, 0)))
    t.shapes(lay.layer(8, 25)).insert(db.Text("VDD", db.Trans(240, H)))
    ins((189, 4), db.Box(0, 0, 480, H))
    return t


def standins(out_dir, shorts=("inv_1", "nand2_1")):
    """Write out_dir/standin.gds (cells `<short>_notap` and `tap`) and
    out_dir/<short>_notap.cdl (the kit subckt under the new name)."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    src = db.Layout()
    src.read(str(kit.path(kit.STDCELL_GDS)))
    lay = db.Layout()
    lay.dbu = src.dbu
    for s in shorts:
        c = lay.create_cell(f"{s}_notap")
        c.copy_tree(src.cell(f"sg13g2_{s}"))
        _strip_ties(c)
        (out_dir / f"{s}_notap.cdl").write_text(kit_subckt(f"sg13g2_{s}", f"{s}_notap"))
    _tap(lay)
    gds = out_dir / "standin.gds"
    lay.write(str(gds))
    return gds


def drop_contact(gds, cell, out_gds, near):
    """Copy gds with the Cont (6/0) shape of `cell` nearest to `near` (x, y in nm) removed."""
    lay = db.Layout()
    lay.read(str(gds))
    c = lay.cell(cell)
    li = lay.find_layer(6, 0)
    p = db.Point(*near)
    shapes = list(c.shapes(li).each())
    victim = min(shapes, key=lambda s: s.bbox().center().distance(p))
    c.shapes(li).erase(victim)
    lay.write(str(out_gds))
    return Path(out_gds)
