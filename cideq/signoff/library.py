"""Sign-off of the whole library: XOR against the kit, kit DRC (cideq check tall and check dyn
beside it, on the same layout) of every cell tap-wrapped and of the pair array (every ordered pair of cells abutted, in all four
orientations: cideq.signoff.drc.pair_array), kit LVS of every cell tap-wrapped.

At most `jobs` (default 2) kit runs at a time, each with --mp=1.
"""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from . import run_dir_for
from .drc import boundary_box, pair_array, run_drc, tap_wrap
from .lvs import lvs_tapwrapped
from .xor import kit_twins

ARRAY = "cideq_array"


def library_cells(lib_gds, tap_cell):
    """Top cells of lib_gds other than the tap, sorted."""
    lay = db.Layout()
    lay.read(str(lib_gds))
    names = sorted(c.name for c in lay.top_cells())
    if tap_cell not in [c.name for c in lay.each_cell()]:
        raise ValueError(f"no tap cell {tap_cell} in {lib_gds}")
    return [n for n in names if n != tap_cell]


def _with_checks(gds, top, rd, counts):
    """The kit's counts plus cideq check tall and check dyn on the same layout; their .lyrdb
    (cideq_tall.lyrdb, cideq_dyn.lyrdb) beside the kit's."""
    from ..checks import dyn, tall
    out = dict(counts)
    for kind, check in (("tall", tall), ("dyn", dyn)):
        rep = check.run(gds, top, rd / f"cideq_{kind}.lyrdb", quiet=True)
        out.update({f"cideq {k}": v for k, v in rep.items() if v})
    return out


def _drc_one(lib_gds, cell, tap_cell):
    rd = run_dir_for("drc", cell)
    rd.mkdir(parents=True, exist_ok=True)
    if cell == tap_cell:
        return _with_checks(lib_gds, cell, rd, run_drc(lib_gds, cell, rd))
    gds = tap_wrap(lib_gds, cell, tap_cell, rd / f"{cell}_tapwrap.gds")
    return _with_checks(gds, f"{cell}_tapwrap", rd, run_drc(gds, f"{cell}_tapwrap", rd))


def _drc_array(lib_gds, cells, tap_cell, tap_every):
    """Kit DRC and check tall of the pair array; a group (tap | a | b) spans at most
    tap_every, so no stretch without a tap is longer (the tap policy)."""
    rd = run_dir_for("drc", ARRAY)
    rd.mkdir(parents=True, exist_ok=True)
    gds = pair_array(lib_gds, cells, tap_cell, rd / f"{ARRAY}.gds")
    lay = db.Layout()
    lay.read(str(gds))
    widest = max(boundary_box(lay, lay.cell(c)).width() for c in cells) * 2 * lay.dbu
    if widest > tap_every:
        raise ValueError(f"two of the widest cell ({widest:.2f} µm) exceed tap_every {tap_every} µm")
    return _with_checks(gds, ARRAY, rd, run_drc(gds, ARRAY, rd))


def _lvs_one(lib_gds, cell, tap_cell, cdl_dir, companion):
    cdl = Path(cdl_dir) / f"{cell}.cdl"
    if not cdl.is_file():
        return False, f"FAIL {cell}: no schematic {cdl}"
    tap_cdl = Path(cdl_dir) / f"{tap_cell}.cdl"
    comp = None
    if companion and companion != cell:
        comp = (companion, Path(cdl_dir) / f"{companion}.cdl")
    return lvs_tapwrapped(lib_gds, cell, tap_cell, cdl,
                          tap_cdl=tap_cdl if tap_cdl.is_file() else None, companion=comp)


def signoff(lib_gds, cdl_dir, tap_cell="cideq_tap", cells=None, steps=("xor", "drc", "lvs"),
            tap_every=None, jobs=2, companion="cideq_inv_1") -> dict:
    """Run the sign-off steps; returns
    {"xor": [twins], "drc": {name: {rule: count}}, "lvs": {cell: (ok, summary)}, "ok": bool}.
    A kit run that crashes raises SignoffError (it is neither pass nor fail).
    Cells whose schematic has no devices (fill) are LVS'd beside `companion`."""
    cells = list(cells) if cells else library_cells(lib_gds, tap_cell)
    if tap_every is None:
        from ..rules import Rules
        tap_every = 2 * Rules()("tall.tap_distance")    # the tap policy of the table
    out = {}
    if "xor" in steps:
        out["xor"] = kit_twins(lib_gds, cells=cells + [tap_cell])
    with ThreadPoolExecutor(max_workers=max(1, min(int(jobs), 2))) as ex:
        if "drc" in steps:
            # the pair array first: its run is as long as the cells' together
            arr = ex.submit(_drc_array, lib_gds, cells, tap_cell, tap_every)
            futs = {c: ex.submit(_drc_one, lib_gds, c, tap_cell) for c in [tap_cell] + cells}
            futs[ARRAY] = arr
            out["drc"] = {k: f.result() for k, f in futs.items()}
        if "lvs" in steps:
            futs = {c: ex.submit(_lvs_one, lib_gds, c, tap_cell, cdl_dir, companion) for c in cells}
            out["lvs"] = {k: f.result() for k, f in futs.items()}
    out["ok"] = (not out.get("xor")
                 and all(not v for v in out.get("drc", {}).values())
                 and all(ok for ok, _ in out.get("lvs", {}).values()))
    return out


def format_report(res: dict) -> str:
    lines = []
    if "xor" in res:
        lines.append("xor: " + ("no kit twins" if not res["xor"] else
                                "KIT TWINS " + ", ".join(f"{a}={b} ({h})" for a, b, h in res["xor"])))
    for name, counts in res.get("drc", {}).items():
        lines.append(f"drc {name}: " + ("clean" if not counts else
                                        ", ".join(f"{k}={v}" for k, v in sorted(counts.items()))))
    for name, (ok, summary) in res.get("lvs", {}).items():
        lines.append(f"lvs {name}: " + ("PASS" if ok else "FAIL\n  " + summary.replace("\n", "\n  ")))
    lines.append("signoff: " + ("PASS" if res["ok"] else "FAIL"))
    return "\n".join(lines)
