"""Damaged copies for `cideq check dyn`: a clock wire run along the TSPC's exposed dynamic node.

Made by script from build/lib.gds: cideq_tspc_div2 flattened under its own name (so that its
schematic still names the nets), its node QB routed out of the cell's right side (Metal1 across
the ring bar, then down beside the cell) into a straight run, and CK routed out over the cell
on Metal2 (its Metal2 strap extended) to a run of length `run` nm along QB's run:

  beside_above  CK on Metal1 a M1.b space above QB's Metal1 run (facing edges, same layer)
  beside_below  CK on Metal1 a M1.b space below it
  over          CK on Metal2 over QB's Metal1 run (adjacent layers, 1 µm wide)
  under         CK on Metal1 under QB's Metal2 run

QB's run is RUN_Q long in every case; only CK's run length changes.  `limit_run` finds by
bisection, one grid step at a time, the longest CK run that the check still passes (the ratio
Cc / C(node) at most dyn.ratio_limit); one grid step longer is the damage.  `run_gap` is the
region the marker must cover (the facing gap or the overlap) for a run.

Every number in nm; the geometry lies outside the cell (x > XQ) apart from the two exits, which
cross only other nets' shapes on other layers.
"""
from pathlib import Path

import klayout.db as db

from cideq.checks import dyn
from cideq.checks.base import load
from cideq.rules import Rules

R = Rules()
GRID = R.nm("grid")
CELL = "cideq_tspc_div2"
NODE = "QB"
M1W, M1S, M2W, VIA = R.nm("M1.a"), R.nm("M1.b"), R.nm("Mn.a"), R.nm("V1.a")
Y_EXIT = (1600, 1760)       # QB's exit: the Metal1 track at 1.68 µm, across its right stripe and the ring bar
X_STRIPE = 4850             # QB's Metal1 stripe on the cell's right side (x 4850 - 5010)
XQ = 6050                   # QB's vertical (0.2 µm wide), right of the cell's NWell (6.0 µm)
XC = 8000                   # CK's vertical (Metal2) and the start of its run
Y_CK = (2300, 2500)         # CK's Metal2 strap (x 1580 - 3000) extended to XC
RUN_Q = 30000               # QB's run beyond XC
WIDE = (-1500, -500)        # the 1 µm runs of the over/under cases
THIN_Q = (-1000, -1000 + M1W)   # QB's thin Metal1 run of the beside cases
CASES = ("beside_above", "beside_below", "over", "under")


def _box(top, li, x1, y1, x2, y2):
    top.shapes(li).insert(db.Box(x1, y1, x2, y2))


def _via(top, li, x, y):
    """A Via1 of V1.a centred on (x, y)."""
    h = VIA // 2
    _box(top, li, x - h, y - h, x + h, y + h)


def tspc_with_run(lib_gds, out: Path, case, run):
    """cideq_tspc_div2 with QB and CK routed out and CK run `run` nm along QB (module docstring).
    Returns (path, top cell name)."""
    if case not in CASES:
        raise ValueError(f"unknown case {case}")
    ly = db.Layout()
    ly.read(str(lib_gds))
    src = ly.cell(CELL)
    for c in [c for c in ly.top_cells() if c.name != CELL]:
        c.prune_cell()
    src.flatten(-1, True)
    m1, m2, v1 = (ly.layer(*R.layer(n)) for n in ("Metal1", "Metal2", "Via1"))
    end_q, end_c = XC + RUN_Q, XC + run
    # QB: Metal1 out across the ring bar to XQ
    _box(src, m1, X_STRIPE, Y_EXIT[0], XQ + M2W, Y_EXIT[1])
    # CK: its Metal2 strap extended right, then down at XC on Metal2
    _box(src, m2, 2800, Y_CK[0], XC + M2W, Y_CK[1])
    if case in ("beside_above", "beside_below"):
        _box(src, m1, XQ, THIN_Q[0], XQ + M2W, Y_EXIT[1])                  # QB down on Metal1
        _box(src, m1, XQ, THIN_Q[0], end_q, THIN_Q[1])                     # QB's run
        if case == "beside_above":
            y0 = THIN_Q[1] + M1S                                           # CK run above, M1.b apart
            _box(src, m2, XC, y0, XC + M2W, Y_CK[1])
            _box(src, m1, XC - 50, y0, XC + M2W + 50, y0 + 260)            # via landing
            _via(src, v1, XC + M2W // 2, y0 + 130)
        else:
            y0 = THIN_Q[0] - M1S - M1W                                     # CK run below, M1.b apart
            _box(src, m2, XC, y0 - 260, XC + M2W, Y_CK[1])                 # crosses QB's run on Metal2
            _box(src, m1, XC - 50, y0 - 260, XC + M2W + 50, y0 + M1W)
            _via(src, v1, XC + M2W // 2, y0 - 130)
        _box(src, m1, XC - 50, y0, max(end_c, XC + M2W + 50), y0 + M1W)   # CK's run
    elif case == "over":
        _box(src, m1, XQ, WIDE[0], XQ + M2W, Y_EXIT[1])                    # QB down on Metal1
        _box(src, m1, XQ, WIDE[0], end_q, WIDE[1])                         # QB's 1 µm run
        _box(src, m2, XC, WIDE[0], XC + M2W, Y_CK[1])                      # CK down on Metal2
        _box(src, m2, XC, WIDE[0], max(end_c, XC + M2W), WIDE[1])          # CK's run over it
    else:
        _box(src, m1, XQ - 50, Y_EXIT[0] - 50, XQ + M2W + 50, Y_EXIT[1] + 50)
        _via(src, v1, XQ + M2W // 2, sum(Y_EXIT) // 2)                     # QB up to Metal2
        _box(src, m2, XQ - 50, Y_EXIT[0] - 50, XQ + M2W + 50, Y_EXIT[1] + 50)
        _box(src, m2, XQ, WIDE[0], XQ + M2W, Y_EXIT[1])                    # QB down on Metal2
        _box(src, m2, XQ, WIDE[0], end_q, WIDE[1])                         # QB's 1 µm Metal2 run
        y_via = WIDE[1] + R.nm("Mn.b") + 130                               # CK drops to Metal1 above it
        _box(src, m2, XC, y_via - 130, XC + M2W, Y_CK[1])
        _via(src, v1, XC + M2W // 2, y_via)
        _box(src, m1, XC - 50, WIDE[0], XC + M2W + 50, y_via + 130)        # CK down on Metal1
        _box(src, m1, XC - 50, WIDE[0], max(end_c, XC + M2W + 50), WIDE[1])   # CK's run under it
    ly.write(str(out))
    return out, CELL


def run_gap(case, run) -> db.Box:
    """Where CK's run couples to QB's: the facing gap (beside) or the overlap (over, under)."""
    end = XC + run
    if case == "beside_above":
        return db.Box(XC - 50, THIN_Q[1], end, THIN_Q[1] + M1S)
    if case == "beside_below":
        return db.Box(XC - 50, THIN_Q[0] - M1S, end, THIN_Q[0])
    return db.Box(XC, WIDE[0], end, WIDE[1])


def ratio(gds, clk="CK"):
    """Cc / C(node) of CK and QB in a damaged copy (the check's own figures), and the result."""
    ly = load(gds, R)
    res = dyn.analyse_cell(ly, ly.cell(CELL), R, clk)
    pair = [c for c in res.couplings if res.name_of(c.node) == NODE and c.aggressor == clk]
    return (pair[0].ratio if pair else 0.0), res


def limit_run(lib_gds, folder: Path, case, lo=1000, hi=RUN_Q):
    """The longest CK run (nm, whole grid steps from lo) whose ratio is at most dyn.ratio_limit;
    lo must pass and hi must fail (checked)."""
    limit = R("dyn.ratio_limit")
    folder = Path(folder)

    def passes(run):
        p, _ = tspc_with_run(lib_gds, folder / f"{case}_{run}.gds", case, run)
        return ratio(p)[0] <= limit
    if not passes(lo) or passes(hi):
        raise ValueError(f"{case}: the limit is not between runs of {lo} and {hi} nm")
    while hi - lo > GRID:
        mid = lo + (hi - lo) // (2 * GRID) * GRID
        lo, hi = (mid, hi) if passes(mid) else (lo, mid)
    return lo
