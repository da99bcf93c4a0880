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


def place(r, x, w, how=None):
    """The transformation putting a cell w wide at x in row r: `how` R0, MY (rows whose VSS rail is
    below), MX, R180 (VDD below), R90; None: the row's own (R0 in even rows, MX in odd ones)."""
    how = how or ("R0" if r % 2 == 0 else "MX")
    y0, y1 = r * H, (r + 1) * H
    return {"R0": db.Trans(x, y0), "MY": db.Trans(db.Trans.M90, x + w, y0), "MX": db.Trans(db.Trans.M0, x, y1),
            "R180": db.Trans(db.Trans.R180, x + w, y1), "R90": db.Trans(db.Trans.R90, x + H, y0)}[how]


def block(lib_gds, out: Path, name, rows, prepare=None):
    """Write a block placing rows[r] (left to right) in row r; return (out, name).  An item is a
    cell name or (cell name, how, dx, dy): placed as `place(r, x, w, how)`, then moved by dx, dy
    (the next cell follows at x + w all the same).  prepare(ly), if given, runs first (to make
    edited copies of library cells that rows name)."""
    ly = db.Layout()
    ly.read(str(lib_gds))
    if prepare:
        prepare(ly)
    top = ly.create_cell(name)
    bnd = _li(ly, "prBoundary.boundary")
    width = 0
    for r, seq in enumerate(rows):
        x = 0
        for item in seq:
            cname, how, dx, dy = (item, None, 0, 0) if isinstance(item, str) else item
            c = ly.cell(cname)
            w = c.bbox_per_layer(bnd).width()
            t = db.Trans(dx, dy) * place(r, x, w, how)
            top.insert(db.CellInstArray(c.cell_index(), t))
            x += w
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


# ==================================================================== limit cases
# As damage_tall.CASES, for what only rows of placed cells show: the placement (tall.a, tall.b)
# and the taps (tall.d).  CASES[name] = (rule, make, also); make(lib_gds, out, damage) writes the
# block just past the limit (damage=True) or just inside it (damage=False).
from functools import partial                                   # noqa: E402

import damage_tall as dt                                        # noqa: E402

GRID = R.nm("grid")
TAP, INV, FILL = "cideq_tap", "cideq_inv_1", "cideq_fill_1"
CASES = {}


def _case(name, rule, make, also=()):
    assert name not in CASES, name
    CASES[name] = (rule, make, frozenset(also))


def _row(mid):
    """tap | fill fill | mid | fill fill | tap: `mid` (an item of `block`) between taps."""
    return [TAP, FILL, FILL, mid, FILL, FILL, TAP]


def _pair(row0, row1):
    return [row0, row1]


# ---------------------------------------------------------------- tall.a: every placed cell on the site grid
def _off_grid(side, lib_gds, out, damage):
    """Two rows; the inverter of row 0 one grid step off the site grid to the `side` (past); inside:
    left / right: one whole site to that side (on the grid again), down / up: where it belongs."""
    step = GRID if damage else (SITE if side in ("left", "right") else 0)
    dx, dy = {"left": (-step, 0), "right": (step, 0), "down": (0, -step), "up": (0, step)}[side]
    rows = [_row((INV, None, dx, dy)), _row(INV)]
    return block(lib_gds, out, f"block_off_grid_{side}" if damage else "block_on_grid", rows)


for _side in ("left", "right", "down", "up"):
    _case(f"a_placed_{_side}", "tall.a", partial(_off_grid, _side))


def _rotated(lib_gds, out, damage):
    """The inverter of row 0 turned by 90° (past) or upright (inside)."""
    rows = [_row((INV, "R90" if damage else "R0", 0, 0)), _row(INV)]
    return block(lib_gds, out, "block_rotated" if damage else "block_upright", rows)


# turned by 90°, its Activ lands across the row's wells: tall.d sees that too
_case("a_placed_rotated", "tall.a", _rotated, also={"tall.d"})


# ---------------------------------------------------------------- tall.b: orientation, mirrored rows
def _orientation(row, lib_gds, out, damage):
    """The inverter of `row` (0: VSS below, 1: VDD below) placed in the other rows' orientation
    (past: MX in row 0, R0 in row 1); inside: mirrored about its vertical axis, which keeps its
    rails (MY in row 0, R180 in row 1)."""
    how = {(0, True): "MX", (0, False): "MY", (1, True): "R0", (1, False): "R180"}[(row, damage)]
    rows = [_row(INV), _row(INV)]
    rows[row] = _row((INV, how, 0, 0))
    return block(lib_gds, out, f"block_orient_{row}_{how}", rows)


for _r in (0, 1):
    _case(f"b_orientation_row{_r}", "tall.b", partial(_orientation, _r))


def _stacked(flat, lib_gds, out, damage):
    """Two rows, the second one R0 like the first (past: their shared rail would carry VDD and
    VSS) or MX-flipped (inside).  flat: the same, flattened (rows found from the outline)."""
    rows = [_row(INV), [(c, "R0" if damage else "MX", 0, 0) for c in _row(INV)]]
    out, name = block(lib_gds, out, "block_not_mirrored" if damage else "block_mirrored", rows)
    if flat:
        ly = db.Layout()
        ly.read(str(out))
        ly.cell(name).flatten(-1, True)
        ly.write(str(out))
    return out, name


# row 0's NWell then covers row 1's ptap strip (and row 1's taps' ntap faces no well of row 2):
# tall.d sees that too; flattened, row 1's NWell stands where an MX row has its NMOS (tall.f)
_case("b_rows_not_mirrored", "tall.b", partial(_stacked, False), also={"tall.d"})
_case("b_rows_not_mirrored_flat", "tall.b", partial(_stacked, True), also={"tall.d", "tall.f"})


# ---------------------------------------------------------------- tall.d: tap distance, by kind and side
def _activ(ly, cell, kind):
    """The N+ (kind 'n') or P+ ('p') Activ box of a one-band cell (the inverter)."""
    t = dt.T
    y0, y1 = (round(t.n_bot * 1000), round(t.n_top * 1000)) if kind == "n" else \
        (round(t.p_bot * 1000), round(t.p_top * 1000))
    act = dt.reg(ly, ly.cell(cell), "Activ") & db.Region(db.Box(-10 ** 6, y0, 10 ** 6, y1))
    (box,) = [p.bbox() for p in act.each()]
    return box


def _tie_box(ly, kind):
    """The tap cell's ptap ('n': it ties N+) or ntap ('p') Activ box."""
    y = 0 if kind == "n" else H
    act = dt.reg(ly, ly.cell(TAP), "Activ").interacting(db.Region(db.Box(-10 ** 6, y - 1, 10 ** 6, y + 1)))
    (box,) = [p.bbox() for p in act.each()]
    return box


def _distance(kind, side, lib_gds, out, damage):
    """One row: a tap, fill, and an inverter copy whose N+ (P+) Activ is stretched away from the
    tap so that its far edge is tall.tap_distance from the tap's ptap (ntap) Activ (inside) or one
    grid step more (past).  side: where the tap is (left: tap ... inverter, right: inverter ... tap)."""
    d = R.nm("tall.tap_distance") + (GRID if damage else 0)
    copy = f"{INV}_{kind}{side}"
    seq = {}

    def prepare(ly):
        w, tw = dt.width(ly, INV), dt.width(ly, TAP)
        tie, act = _tie_box(ly, kind), _activ(ly, INV, kind)
        c = ly.create_cell(copy)
        c.copy_shapes(ly.cell(INV))
        if side == "left":          # tap at 0; inverter after k fills: far edge = its Activ's right
            k = (R.nm("tall.tap_distance") + tie.right - tw - act.right) // SITE
            x_inv = tw + k * SITE
            new = db.Box(act.left, act.bottom, tie.right + d - x_inv, act.top)
            seq["row"] = [TAP] + [FILL] * k + [copy] + [FILL] * 3
        else:                       # inverter at 0, tap after k fills: far edge = its Activ's left
            k = (R.nm("tall.tap_distance") + act.left - w - tie.left) // SITE
            x_tap = w + k * SITE          # from the inverter's origin (3 fills precede it)
            new = db.Box(x_tap + tie.left - d, act.bottom, act.right, act.top)   # in the copy's coordinates
            seq["row"] = [FILL] * 3 + [copy] + [FILL] * k + [TAP]
        dt.add(ly, c, "Activ", new)
    # the row is known once the cells' sizes are: read them first
    ly = db.Layout()
    ly.read(str(lib_gds))
    prepare(ly)
    return block(lib_gds, out, f"block_{kind}{side}_{'past' if damage else 'inside'}", [seq["row"]], prepare)


for _kind in ("n", "p"):
    for _side in ("left", "right"):
        _case(f"d_{'ptap' if _kind == 'n' else 'ntap'}_distance_{_side}", "tall.d", partial(_distance, _kind, _side))


def _tap_copy(ly, name, edit):
    c = ly.create_cell(name)
    c.copy_shapes(ly.cell(TAP))
    edit(ly, c)
    return c


def _tap_damage(what, kind, lib_gds, out, damage):
    """Rows tap | inv | fill ... | inv | tap, every Activ within reach of the taps; past: every tap a
    copy whose ptap ('n') or ntap ('p') is
      missing    -- no such tie anywhere in the row,
      bare       -- there without its contact,
      off_net    -- contacted to a Metal1 island cut out of its rail (not the rail's net);
    inside: the taps as they are."""
    tie_y = 0 if kind == "n" else H

    def edit(ly, c):
        tie = _tie_box(ly, kind)
        conts = [p.bbox() for p in (dt.reg(ly, c, "Cont") & db.Region(tie)).each()]
        if what == "missing":
            dt.cut(ly, c, "Activ", tie)
        elif what == "bare":
            dt.cut(ly, c, "Cont", *conts)
        else:
            island = db.Region(conts).sized(R.nm("M1.c1"))
            hw = R.nm("tall.rail_width") // 2
            rail = db.Box(-SITE, tie_y - hw, 2 * SITE, tie_y + hw)
            dt.put(ly, c, "Metal1", dt.reg(ly, c, "Metal1") - db.Region(rail) + island)
            dt.put(ly, c, "Metal1.pin", dt.reg(ly, c, "Metal1.pin") - db.Region(rail))
            dt.relabel(ly, c, "Metal1.text", "VSS" if kind == "n" else "VDD")

    name = f"{TAP}_{what}_{kind}"
    tap = name if damage else TAP
    gap = 2 * R.nm("tall.tap_distance") // SITE - 2 * (dt.width_of(lib_gds, INV) // SITE)
    row = [tap, INV] + [FILL] * gap + [INV, tap]
    return block(lib_gds, out, f"block_{what}_{kind}" if damage else "block_taps_ok", [row, row],
                 (lambda ly: _tap_copy(ly, name, edit)) if damage else None)


for _what in ("missing", "bare", "off_net"):
    for _kind in ("n", "p"):
        # off_net: the island breaks the tap's rail (and its label), which tall.b and tall.e see
        _case(f"d_{'ptap' if _kind == 'n' else 'ntap'}_{_what}", "tall.d", partial(_tap_damage, _what, _kind),
              also={"tall.b", "tall.e"} if _what == "off_net" else ())


def _tapless(lib_gds, out, damage):
    """A lone inverter is tapless by policy and passes (inside); the same inverter in a row of its
    own, with fill and no tap, is a row without ties and fails (past)."""
    if not damage:
        ly, top = dt.lone(lib_gds, INV, "inv_alone")
        return dt.save(ly, top, out)
    return block(lib_gds, out, "block_no_tap", [[FILL, INV, FILL]])


_case("d_tapless_row", "tall.d", _tapless)


def _tie_reach(kind, lib_gds, out, damage):
    """How far a tie ties (LU.d1 for a ptap, LU.d for an ntap, along its Activ from its contact):
    one row  tap with a tail | fill ... | inverter copy | tap without that kind of tie.  The tail
    continues the tap's ptap ('n') or ntap ('p') strip to LU.d1 (LU.d) past the contact's edge
    (inside) or one grid step farther (past); the inverter's N+ (P+) Activ is stretched so that its
    far edge is tall.tap_distance from the tail's end.  Past, the tail's last grid step ties
    nothing, so that Activ's last grid step is out of reach."""
    lim = R.nm("LU.d1" if kind == "n" else "LU.d")
    d = R.nm("tall.tap_distance")
    names = {"tail": f"{TAP}_tail_{kind}", "other": f"{TAP}_no_{kind}", "inv": f"{INV}_{kind}reach"}
    seq = {}

    def prepare(ly):
        tw = dt.width(ly, TAP)
        tie, act = _tie_box(ly, kind), _activ(ly, INV, kind)
        conts = [p.bbox() for p in (dt.reg(ly, ly.cell(TAP), "Cont") & db.Region(tie)).each()]
        ties_to = max(c.right for c in conts) + lim
        tail = db.Box(tie.right, tie.bottom, ties_to + (GRID if damage else 0), tie.top)
        c1 = R.nm("pSD.c1")

        def with_tail(ly, c):
            dt.add(ly, c, "Activ", tail)
            if kind == "n":
                dt.add(ly, c, "pSD", tail.enlarged(c1, c1))
        _tap_copy(ly, names["tail"], with_tail)
        _tap_copy(ly, names["other"], lambda ly, c: dt.cut(ly, c, "Activ", tie))
        k = (tail.right + d - tw - act.right) // SITE
        x_inv = tw + k * SITE
        inv = ly.create_cell(names["inv"])
        inv.copy_shapes(ly.cell(INV))
        dt.add(ly, inv, "Activ", db.Box(act.left, act.bottom, tail.right + d - x_inv, act.top))
        seq["row"] = [names["tail"]] + [FILL] * k + [names["inv"], names["other"]]
    ly = db.Layout()
    ly.read(str(lib_gds))
    prepare(ly)
    return block(lib_gds, out, f"block_tie_reach_{kind}_{'past' if damage else 'inside'}", [seq["row"]], prepare)


for _kind in ("n", "p"):
    _case(f"d_{'ptap' if _kind == 'n' else 'ntap'}_reach", "tall.d", partial(_tie_reach, _kind))
