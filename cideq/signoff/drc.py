"""Kit DRC (full deck) and the layouts it is run on: tap-wrapped cells, abutted arrays.

`run_drc` runs the kit's run_drc.py in deep mode with the main deck AND the
extra deck sg13g2_maximal (never --disable_extra_rules), then counts the
items of the .lyrdb it wrote by category.  The exit code is not the verdict;
a run that crashed or wrote no report raises SignoffError.
"""
from pathlib import Path

import klayout.db as db

from .. import kit
from . import SignoffError, clean_run_dir, run_dir_for, run_kit_script

RUN_DRC = kit.DRC_DIR + "/run_drc.py"
BOUNDARY = (189, 4)
DONE_MARK = "KLayout DRC run for"      # per-deck log: "... completed in N seconds"
EXTRA_DECK = "sg13g2_maximal"


# ------------------------------------------------------------------ DRC runner
def category_path(r, item) -> str:
    """The item's category in a report database, parents first ("main/M1.b")."""
    cat = r.category_by_id(item.category_id())
    names = []
    while cat is not None:
        names.append(cat.name())
        cat = cat.parent()
    return "/".join(reversed(names))


def count_lyrdb(path) -> dict:
    """{category: number of items} of one KLayout report database (zero counts left out)."""
    import klayout.rdb as rdb
    r = rdb.ReportDatabase("")
    r.load(str(path))
    counts = {}
    for item in r.each_item():
        name = category_path(r, item)
        counts[name] = counts.get(name, 0) + 1
    return counts


def _check_complete(run_dir: Path, stem: str, topcell: str, rc: int):
    """Raise SignoffError unless every deck the kit script started has finished.

    run_drc.py writes one klayout log per deck, <stem>_<top>_<deck>.log, whose
    last line says "... completed in N seconds".  The extra deck must be among
    them.  (With --mp>1 a crashed deck is only logged, not fatal, in the kit
    script, so this check is what catches it.)
    """
    out = (run_dir / "run_drc.out").read_text(errors="replace")
    prefix = f"{stem}_{topcell}_"
    logs = sorted(p for p in run_dir.glob(prefix + "*.log"))
    problems = []
    if "Traceback" in out or "generated an exception" in out:
        problems.append("kit script raised an exception")
    if not logs:
        problems.append("no per-deck klayout log")
    if not any(p.stem.endswith(EXTRA_DECK) for p in logs):
        problems.append(f"extra deck {EXTRA_DECK} did not run")
    if len(logs) < 2:
        problems.append("main deck did not run")
    for p in logs:
        tail = p.read_text(errors="replace").strip().splitlines()[-1:] or [""]
        if DONE_MARK not in tail[0] or "completed" not in tail[0]:
            problems.append(f"deck log {p.name} did not finish")
    if problems:
        raise SignoffError(f"DRC of {topcell} did not complete (exit {rc}): "
                           + "; ".join(problems) + f"; see {run_dir / 'run_drc.out'}")


def run_drc(gds, topcell, run_dir=None, mp=1, threads=1) -> dict:
    """Full kit DRC of `topcell` in `gds`; returns {rule category: count} (empty = clean).

    run_dir defaults to build/run/drc/<topcell>/ and is cleared of old reports
    first.  Raises SignoffError if the kit script crashed or wrote no report,
    kit.NoKit if the kit is missing.
    """
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise FileNotFoundError(f"no such GDS: {gds}")
    script = kit.path(RUN_DRC)
    run_dir = clean_run_dir(Path(run_dir) if run_dir else run_dir_for("drc", topcell)).resolve()
    args = [f"--path={gds}", f"--topcell={topcell}", "--run_mode=deep", "--no_density",
            f"--mp={int(mp)}", f"--density_thr={int(threads)}", f"--run_dir={run_dir}"]
    proc = run_kit_script(script, args, run_dir, "run_drc.out")
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise SignoffError(f"DRC of {topcell} wrote no .lyrdb (exit {proc.returncode}); "
                           f"see {run_dir / 'run_drc.out'}")
    _check_complete(run_dir, gds.stem, topcell, proc.returncode)
    full = [p for p in reports if p.name.endswith("_full.lyrdb")]
    counts = {}
    for rep in (full or reports):       # the merged report replaces the partial ones
        for k, v in count_lyrdb(rep).items():
            counts[k] = counts.get(k, 0) + v
    if proc.returncode == 0 and counts:
        raise SignoffError(f"DRC of {topcell}: kit says clean but report holds {counts}")
    if proc.returncode != 0 and not counts:
        raise SignoffError(f"DRC of {topcell} exited {proc.returncode} with an empty report; "
                           f"see {run_dir / 'run_drc.out'}")
    return counts


# ------------------------------------------------------------------ layouts to check
def boundary_box(layout: db.Layout, cell: db.Cell) -> db.Box:
    """The cell's prBoundary (189/4) bbox, in dbu; ValueError if it has none."""
    li = layout.find_layer(*BOUNDARY)
    box = cell.bbox_per_layer(li) if li is not None else db.Box()
    if box.empty():
        raise ValueError(f"cell {cell.name} has no prBoundary {BOUNDARY[0]}/{BOUNDARY[1]}")
    return box


def _read(lib_gds) -> db.Layout:
    lay = db.Layout()
    lay.read(str(lib_gds))
    return lay


def _cell(lay, name, lib_gds):
    c = lay.cell(name)
    if c is None:
        raise ValueError(f"no cell {name!r} in {lib_gds}")
    return c


def _write_top(lay: db.Layout, top: db.Cell, out_gds) -> Path:
    out = Path(out_gds)
    out.parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.select_cell(top.cell_index())   # the top and what it instantiates, nothing else
    lay.write(str(out), opt)
    return out


def _place(top: db.Cell, cell: db.Cell, box: db.Box, x: int, y: int, mirror=False):
    """Place `cell` so its boundary's lower-left lands on (x, y); mirror = MX about
    the row's top edge (the cell then spans y-H..y, i.e. pass y = row top)."""
    if mirror:
        # y' = -(y0) mapped: point p -> (p.x - box.left + x, y - (p.y - box.bottom))
        t = db.Trans(db.Trans.M0, x - box.left, y + box.bottom)
    else:
        t = db.Trans(db.Trans.R0, x - box.left, y - box.bottom)
    top.insert(db.CellInstArray(cell.cell_index(), t))


def _place_o(top: db.Cell, cell: db.Cell, box: db.Box, x: int, y: int, row_mx: bool,
             flip: bool):
    """Place `cell` with its boundary's left edge at x in a row whose bottom is y (row_mx
    False: R0, or MY when flip) or whose top is y (row_mx True: MX, or R180 when flip)."""
    if row_mx:
        t = (db.Trans(db.Trans.R180, x + box.right, y + box.bottom) if flip
             else db.Trans(db.Trans.M0, x - box.left, y + box.bottom))
    else:
        t = (db.Trans(db.Trans.M90, x + box.right, y - box.bottom) if flip
             else db.Trans(db.Trans.R0, x - box.left, y - box.bottom))
    top.insert(db.CellInstArray(cell.cell_index(), t))


def pair_groups(cells):
    """Every ordered pair (a, b) of `cells` (a == b too), each in the four horizontal
    orientation pairs: [((a, flip_a), (b, flip_b)), ...]; flip = mirrored about the
    cell's vertical axis (MY in an R0 row, R180 in an MX row)."""
    return [((a, fa), (b, fb)) for a in cells for b in cells
            for fa in (False, True) for fb in (False, True)]


def pair_array(lib_gds, cells, tap_cell, out_gds, row_width=200.0) -> Path:
    """Write out_gds with top cell `cideq_array`: every group of pair_groups(cells) as
    tap | a | b, abutted, rows filled up to `row_width` µm and closed by a tap; rows
    alternate R0 (origin at k·H) and MX (origin at (k+1)·H), so neighbouring rows share a
    rail and every cell stands in all four orientations (R0, MY, MX, R180) beside every
    other cell on either side.  A group is never split across rows.  Returns out_gds."""
    lay = _read(lib_gds)
    t = _cell(lay, tap_cell, lib_gds)
    tb = boundary_box(lay, t)
    H = tb.height()
    items = {}
    for name in cells:
        c = _cell(lay, name, lib_gds)
        b = boundary_box(lay, c)
        if b.height() != H:
            raise ValueError(f"{name} height {b.height()} != tap height {H} (dbu)")
        items[name] = (c, b)
    if lay.cell("cideq_array") is not None:
        raise ValueError(f"{lib_gds} already holds a cell cideq_array")
    top = lay.create_cell("cideq_array")
    limit = int(round(row_width / lay.dbu))
    k, x, width = 0, 0, 0

    def y_of(row):
        return (row + 1) * H if row % 2 else row * H

    for group in pair_groups(cells):
        w = tb.width() + sum(items[n][1].width() for n, _ in group)
        if x and x + w + tb.width() > limit:             # close the row, start the next
            _place_o(top, t, tb, x, y_of(k), k % 2 == 1, False)
            width, k, x = max(width, x + tb.width()), k + 1, 0
        _place_o(top, t, tb, x, y_of(k), k % 2 == 1, False)
        x += tb.width()
        for n, flip in group:
            c, b = items[n]
            _place_o(top, c, b, x, y_of(k), k % 2 == 1, flip)
            x += b.width()
    _place_o(top, t, tb, x, y_of(k), k % 2 == 1, False)
    width = max(width, x + tb.width())
    _add_boundary(lay, top, db.Box(0, 0, width, (k + 1) * H))
    return _write_top(lay, top, out_gds)


LABEL_DATATYPE = 25      # x/25: the text layers LVS reads net names from


def _copy_labels(lay, cell, top, trans):
    """Copy the text labels of `cell` (its own x/25 shapes) into `top`, moved by
    `trans`, so that the wrapper's top-level nets carry the cell's pin names."""
    for li in lay.layer_indexes():
        if lay.get_info(li).datatype != LABEL_DATATYPE:
            continue
        for s in cell.shapes(li).each():
            if s.is_text():
                top.shapes(li).insert(s.text.transformed(trans))


def _label_names(lay, cell):
    return {s.text.string for li in lay.layer_indexes()
            if lay.get_info(li).datatype == LABEL_DATATYPE
            for s in cell.shapes(li).each() if s.is_text()}


def tap_wrap(lib_gds, cell, tap_cell, out_gds, labels=True, companions=()) -> Path:
    """Write out_gds with top cell `<cell>_tapwrap`: tap | cell | tap abutted on
    their prBoundary boxes, lower-left at (0, 0).  With labels=True the cell's
    pin texts (x/25) are repeated in the top cell: without them the top circuit
    of a deep LVS has no pins and the kit's strict port check fails.

    `companions` (cell names) are placed after the cell, before the right tap,
    with their labels too: LVS of a cell without devices (fill) runs beside one
    with devices, since KLayout drops a device-less netlist altogether.  Only
    the supply names may be shared between cell and companions.
    Returns out_gds."""
    lay = _read(lib_gds)
    c, t = _cell(lay, cell, lib_gds), _cell(lay, tap_cell, lib_gds)
    row = [c] + [_cell(lay, n, lib_gds) for n in companions]
    boxes = [boundary_box(lay, x) for x in row]
    tb = boundary_box(lay, t)
    for x, b in zip(row, boxes):
        if b.height() != tb.height():
            raise ValueError(f"{x.name} height {b.height()} != {tap_cell} height {tb.height()} (dbu)")
    supplies = _label_names(lay, t)
    seen = set()
    for x in row:
        clash = (_label_names(lay, x) & seen) - supplies
        if clash:
            raise ValueError(f"companion {x.name} repeats pin names {sorted(clash)}")
        seen |= _label_names(lay, x)
    name = f"{cell}_tapwrap"
    if lay.cell(name) is not None:
        raise ValueError(f"{lib_gds} already holds a cell {name}")
    top = lay.create_cell(name)
    x = 0
    for cc, bb in [(t, tb)] + list(zip(row, boxes)) + [(t, tb)]:
        _place(top, cc, bb, x, 0)
        if labels and cc is not t:
            _copy_labels(lay, cc, top, db.Trans(x - bb.left, -bb.bottom))
        x += bb.width()
    _add_boundary(lay, top, db.Box(0, 0, x, tb.height()))
    return _write_top(lay, top, out_gds)


def _add_boundary(lay, top, box):
    top.shapes(lay.layer(*BOUNDARY)).insert(box)

