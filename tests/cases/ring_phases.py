"""Clock phases for rule tall.c (issue 18): NMOS whose gate follows the clock without being it.

`chain` writes a flat row tap | cideq_buf_1 | cideq_inv_1 | tap (cells flattened into one top
cell), the buffer's output joined to the inverter's input by a Metal2 wire with a Via1 on each
pin.  With the buffer's input labelled CK the row holds the three kinds of clocked NMOS, none in
a ring: the buffer's first stage on CK itself, its second stage on the clock inverted once, the
inverter on the clock buffered (inverted twice: cideq_msr_div2's ckp).  Unlabelled (its label A),
the row has no clock: nothing is clocked and tall.c has nothing to ask.
"""
from pathlib import Path

import klayout.db as db

from cideq.rules import Rules

R = Rules()
ORDER = ("cideq_tap", "cideq_buf_1", "cideq_inv_1", "cideq_tap")


def _li(ly, name):
    return ly.layer(*R.layer(name))


def _label_at(top, li, text, x0, x1):
    return [s for s in top.shapes(li).each()
            if s.is_text() and s.text_string == text and x0 <= s.text.trans.disp.x < x1][0]


def chain(lib_gds, out: Path, clocked=True):
    """The row; returns (path, top cell name, {stage: (x0, x1)}): stage "CK" the buffer's first
    half, "inverted" its second, "buffered" the inverter, in top-cell nm."""
    ly = db.Layout()
    ly.read(str(lib_gds))
    top = ly.create_cell("phase_chain" if clocked else "phase_chain_noclk")
    bnd = _li(ly, "prBoundary.boundary")
    xs = {}
    x = 0
    for name in ORDER:
        c = ly.cell(name)
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(x, 0)))
        w = c.bbox_per_layer(bnd).width()
        xs.setdefault(name, (x, x + w))
        x += w
    top.flatten(-1, True)
    for c in [c for c in ly.top_cells() if c.name != top.name]:
        c.prune_cell()
    top.shapes(bnd).insert(db.Box(0, 0, x, R.nm("tall.height")))
    text = _li(ly, "Metal1.text")
    b0, b1 = xs["cideq_buf_1"]
    i0, i1 = xs["cideq_inv_1"]
    y_pin = _label_at(top, text, "Y", b0, b1).text.trans.disp
    a_pin = _label_at(top, text, "A", i0, i1).text.trans.disp
    # the wire: Via1 on each pin's label point, Metal2 between them (M2.c beyond each via)
    half, enc = R.nm("V1.a") // 2, R.nm("M2.c1")
    for p in (y_pin, a_pin):
        top.shapes(_li(ly, "Via1")).insert(db.Box(p.x - half, p.y - half, p.x + half, p.y + half))
    top.shapes(_li(ly, "Metal2")).insert(db.Box(y_pin.x - half - enc, y_pin.y - half - enc,
                                                a_pin.x + half + enc, a_pin.y + half + enc))
    # one label on the joined net (the inverter's A goes), the buffer's input named CK
    top.shapes(text).erase(_label_at(top, text, "A", i0, i1))
    if clocked:
        s = _label_at(top, text, "A", b0, b1)
        p = s.text.trans.disp
        top.shapes(text).erase(s)
        top.shapes(text).insert(db.Text("CK", db.Trans(p.x, p.y)))
    ly.write(str(out))
    mid = (b0 + b1) // 2
    return out, top.name, {"CK": (b0, mid), "inverted": (mid, b1), "buffered": (i0, i1)}
