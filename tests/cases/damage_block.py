"""Small blocks of placed library cells for `cideq check tall`, made by script from build/lib.gds.

Like the routed div16 block: one top cell placing cideq cells in rows of
CideqTallSite (R0, MX, R0, ... so that neighbouring rows share their rails),
a die boundary, and routing with labelled pins on Metal3/Metal4 (Via2, Via3),
so that `cideq check tall` sees a block.  Each function writes one GDS and
returns (path, top cell); `damage=False` writes the intact twin.
"""
from pathlib import Path

import klayout.db as db

from cideq.rules import Rules

R = Rules()
H = R.nm("tall.height")
SITE = R.nm("tall.site_width")
# longest gap between neighbouring taps, whole sites (flow/div16/tapcell.tcl: gap_max)
GAP_MAX = 2 * R.nm("tall.tap_distance") // SITE


def _li(ly, name):
    return ly.layer(*R.layer(name))


def block(lib_gds, out: Path, name, rows):
    """Write a block placing rows[r] (cell names, left to right) in row r; return (out, name)."""
    ly = db.Layout()
    ly.read(str(lib_gds))
    top = ly.create_cell(name)
    bnd = _li(ly, "prBoundary.boundary")
    width = 0
    for r, seq in enumerate(rows):
        x = 0
        for cname in seq:
            c = ly.cell(cname)
            t = db.Trans(x, r * H) if r % 2 == 0 else db.Trans(db.Trans.M0, x, (r + 1) * H)
            top.insert(db.CellInstArray(c.cell_index(), t))
            x += c.bbox_per_layer(bnd).width()
        width = max(width, x)
    top.shapes(bnd).insert(db.Box(0, 0, width, len(rows) * H))
    # the block's own routing: a Metal3 net with its pin, a Metal4 strap with its pin, their vias
    y3 = H // 2
    top.shapes(_li(ly, "Metal3")).insert(db.Box(0, y3 - 150, width, y3 + 150))
    top.shapes(_li(ly, "Metal3.pin")).insert(db.Box(0, y3 - 150, 300, y3 + 150))
    top.shapes(_li(ly, "Metal3.text")).insert(db.Text("clk_in", db.Trans(150, y3)))
    top.shapes(_li(ly, "Via2")).insert(db.Box(1000, y3 - 95, 1190, y3 + 95))
    x4 = width // 2 - width // 2 % SITE
    top.shapes(_li(ly, "Metal4")).insert(db.Box(x4, 0, x4 + 840, len(rows) * H))
    top.shapes(_li(ly, "Metal4.pin")).insert(db.Box(x4, 0, x4 + 840, 840))
    top.shapes(_li(ly, "Metal4.text")).insert(db.Text("VDD", db.Trans(x4 + 420, 420)))
    top.shapes(_li(ly, "Via3")).insert(db.Box(x4 + 325, y3 - 95, x4 + 515, y3 + 95))
    for c in [c for c in ly.top_cells() if c.name != name]:
        c.prune_cell()
    ly.write(str(out))
    return out, name


def _gap_row(gap_sites):
    """tap | fill | inv | fill | tap with `gap_sites` sites between the taps and the inverter's
    Activ across the middle of the gap."""
    a = (gap_sites - 3) // 2
    return (["cideq_tap"] + ["cideq_fill_1"] * a + ["cideq_inv_1"]
            + ["cideq_fill_1"] * (gap_sites - 3 - a) + ["cideq_tap"])


def tap_gap(lib_gds, out: Path, damage=True):
    """Two rows whose taps are GAP_MAX sites apart (edge to edge); damaged: one site more."""
    gap = GAP_MAX + 1 if damage else GAP_MAX
    return block(lib_gds, out, f"block_gap_{gap}", [_gap_row(gap)] * 2)


def _tapped_row():
    """tap | TSPC, inv, fill ... | tap | ... | tap: two gaps of GAP_MAX sites."""
    half = ["cideq_tspc_div2", "cideq_inv_1", "cideq_tspc_div2_2", "cideq_inv_1"]
    used = 12 + 3 + 17 + 3
    half = half + ["cideq_fill_1"] * (GAP_MAX - used)
    return ["cideq_tap"] + half + ["cideq_tap"] + half[::-1] + ["cideq_tap"]


def _without(row, keep):
    """The row with the taps not in `keep` (indices among its taps) replaced by fill."""
    out, k = [], 0
    for c in row:
        if c == "cideq_tap":
            c = "cideq_tap" if k in keep else "cideq_fill_1"
            k += 1
        out.append(c)
    return out


def tap_deleted(lib_gds, out: Path, damage=True):
    """Three rows with taps at both ends and in the middle; damaged: the middle tap of every row
    deleted (fill in its place), leaving a gap of twice GAP_MAX + 1 sites."""
    row = _tapped_row()
    rows = [_without(row, {0, 2}) if damage else row] * 3
    return block(lib_gds, out, "block_tap_deleted" if damage else "block_taps_ok", rows)


def no_taps(lib_gds, out: Path, damage=True):
    """The three rows of tap_deleted; damaged: no tap at all (fill in their places)."""
    row = _tapped_row()
    rows = [_without(row, set()) if damage else row] * 3
    return block(lib_gds, out, "block_no_taps" if damage else "block_taps_ok", rows)


def well_without_ntap(lib_gds, out: Path, damage=True):
    """Four rows: rows 0-1 share one NWell, rows 2-3 another.  Damaged: rows 0-1 without taps, so
    their PMOS have no ntap in their own NWell; the ntaps of row 2 are nearer than
    tall.tap_distance as the crow flies, but in the other well.  (Their NMOS still reach row 2's
    ptaps through the substrate.)"""
    row = _tapped_row()
    low = _without(row, set()) if damage else row
    return block(lib_gds, out, "block_well_no_ntap" if damage else "block_wells_ok", [low, low, row, row])
