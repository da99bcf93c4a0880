"""Arrays of placed TSPC dividers for `cideq check tall`, made by script from build/lib.gds.

tspc_array(n_rows, n_cols, out) places n_rows × n_cols cideq_tspc_div2 in rows of
CideqTallSite, row r R0 at y = r·H for even r and MX-flipped with its origin at
y = (r+1)·H for odd r (neighbouring rows share a rail, as in a real row stack),
with a cideq_tap at both ends of every row and between the dividers so that no
gap between neighbouring taps is longer than GAP_MAX sites (the tap policy:
flow/div16/tapcell.tcl, docs/template.md).  The top cell has the array's
prBoundary and nothing else of its own.  Used by tests/test_check_hier.py and by
bench/check_tall_bench.sh.

Damage (for the hierarchical-vs-flat test), each a collection of positions:
  ring_cut={(r, c), ...}     the dividers at row r, column c are placements of one
                             copy of cideq_tspc_div2 (cell cideq_tspc_div2_ringcut)
                             with a one-grid cut through the top bar of its guard
                             ring (as damage_tall.ring_gap);
  tap_removed={(r, k), ...}  the k-th tap of row r is a cideq_fill_1 instead (rows
                             2i and 2i+1 share an NWell and their tap strips: remove
                             a tap from both to leave their PMOS without an ntap).
"""
from pathlib import Path

import klayout.db as db

from cideq.rules import Rules

R = Rules()
H = R.nm("tall.height")
SITE = R.nm("tall.site_width")
GRID = R.nm("grid")
# longest gap between neighbouring taps, whole sites (flow/div16/tapcell.tcl: gap_max)
GAP_MAX = 2 * R.nm("tall.tap_distance") // SITE
DIV, TAP, FILL = "cideq_tspc_div2", "cideq_tap", "cideq_fill_1"


def _li(ly, name):
    return ly.layer(*R.layer(name))


def _width(ly, cell):
    return cell.bbox_per_layer(_li(ly, "prBoundary.boundary")).width()


def row_cells(ly, n_cols):
    """One row, left to right: tap, then dividers with a tap whenever one more divider would make
    the gap since the last tap longer than GAP_MAX sites, and a tap at the end."""
    div = _width(ly, ly.cell(DIV)) // SITE
    if div > GAP_MAX:
        raise ValueError(f"{DIV} ({div} sites) is wider than the tap gap ({GAP_MAX} sites)")
    seq, run = [TAP], 0
    for _ in range(n_cols):
        if run + div > GAP_MAX:
            seq.append(TAP)
            run = 0
        seq.append(DIV)
        run += div
    seq.append(TAP)
    return seq


def _ring_cut_copy(ly):
    """cideq_tspc_div2_ringcut: the divider with a one-grid gap through its ring's top bar."""
    from cideq.template import tall
    src = ly.cell(DIV)
    cut = ly.create_cell(DIV + "_ringcut")
    cut.copy_shapes(src)
    t = tall(R)
    yr0, yr1 = round(t.ring_top[0] * 1000), round(t.ring_top[1] * 1000)
    li = _li(ly, "Activ")
    act = db.Region(cut.shapes(li))
    bar = [p.bbox() for p in act.each() if p.bbox().top == yr1]
    if not bar:
        raise ValueError(f"{DIV}: no ring top bar at y = {yr1} dbu")
    x = (bar[0].left + bar[0].right) // 2
    act -= db.Region(db.Box(x, yr0 - GRID, x + GRID, yr1 + GRID))
    cut.shapes(li).clear()
    cut.shapes(li).insert(act)
    return cut


def tspc_array(n_rows, n_cols, out: Path, lib_gds=None, name=None, ring_cut=(), tap_removed=()):
    """Write the array GDS (library cells + top cell); return (out, top cell name)."""
    lib_gds = lib_gds or Path(__file__).resolve().parents[2] / "build" / "lib.gds"
    ly = db.Layout()
    ly.read(str(lib_gds))
    ring_cut, tap_removed = set(ring_cut), set(tap_removed)
    damaged = bool(ring_cut or tap_removed)
    name = name or f"tspc_array_{n_rows}x{n_cols}" + ("_damaged" if damaged else "")
    top = ly.create_cell(name)
    cut = _ring_cut_copy(ly) if ring_cut else None
    seq = row_cells(ly, n_cols)
    width = sum(_width(ly, ly.cell(c)) for c in seq)
    for r in range(n_rows):
        x, col, tap = 0, 0, 0
        for cname in seq:
            c = ly.cell(cname)
            w = _width(ly, c)
            if cname == TAP:
                if (r, tap) in tap_removed:
                    c = ly.cell(FILL)
                tap += 1
            else:
                if (r, col) in ring_cut:
                    c = cut
                col += 1
            t = db.Trans(x, r * H) if r % 2 == 0 else db.Trans(db.Trans.M0, x, (r + 1) * H)
            top.insert(db.CellInstArray(c.cell_index(), t))
            x += w
    top.shapes(_li(ly, "prBoundary.boundary")).insert(db.Box(0, 0, width, n_rows * H))
    for c in [c for c in ly.top_cells() if c.name != name]:
        c.prune_cell()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out, name


def flattened(gds: Path, out: Path):
    """A flat copy of gds: its top cell with every instance flattened into it (same name)."""
    ly = db.Layout()
    ly.read(str(gds))
    (top,) = ly.top_cells()
    top.flatten(-1, True)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out, top.name


if __name__ == "__main__":
    import argparse
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("rows", type=int)
    p.add_argument("cols", type=int)
    p.add_argument("out")
    p.add_argument("--lib", default=None)
    a = p.parse_args()
    print(*tspc_array(a.rows, a.cols, Path(a.out), a.lib))
