"""Helpers of run.sh for the div16 block (python check.py COMMAND ...).

  lef LIB_GDS LIBERTY COMMITTED_LEF OUT_LEF   write the LEF, compare, pin-check, pin access
  floorplan LEF NETLIST                        print CIDEQ_* floorplan variables
  masters DEF                                  instance masters; fails on non-cideq cells
  route_drc RPT                                count router DRC violations
  drc LYRDB [LOG]                              count kit DRC items by category (LOG: maximal deck ran)
  lvs_gds GDS OUT TOP                          LVS copy: cells flattened, their labels dropped
  lvs LOG                                      read the LVS result
Each prints one summary line and exits non-zero on a miss.
"""
import math
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

SITE_W, ROW_H = 0.48, 5.04
ROWS = 3                 # rows of the core
UTIL = 0.45              # cell area / core area the floorplan aims at
MARGIN_X, MARGIN_Y = 2.4, 5.04   # die to core (multiples of 0.48 / of the row height)


def cmd_lef(lib_gds, liberty, committed, out):
    from cideq import lef
    lef.write_lef(lib_gds, out, liberty=liberty)
    committed, out = Path(committed), Path(out)
    if committed.exists():
        if committed.read_bytes() != out.read_bytes():
            print(f"lef: {committed} differs from the LEF written from {lib_gds}: regenerate and commit it "
                  f"(python -c 'from cideq.lef import write_lef; write_lef(\"{lib_gds}\", \"{committed}\", "
                  f"liberty=\"{liberty}\")')")
            return 1
        used = committed
    else:
        print(f"lef: WARNING {committed} is not committed yet; using {out}")
        used = out
    problems = lef.lef_pin_check(lib_gds, used)
    for p in problems:
        print("lef: " + p)
    print(f"lef: {used} pin check: {len(problems)} problem(s)")
    access = lef.pin_access(used)
    for macro, pins in access.items():
        for pin, pts in pins.items():
            print(f"lef: access {macro}.{pin}: {len(pts)} point(s) " + " ".join(f"({x:.2f},{y:.2f},{how})" for x, y, how in pts))
    blocked = lef.pin_access_problems(used)
    for p in blocked:
        print("lef: " + p)
    return 1 if problems or blocked else 0


def cmd_floorplan(lef_path, netlist):
    from cideq.lef import read_lef
    sizes = {m: v["size"] for m, v in read_lef(lef_path).items()}
    masters = re.findall(r"^\s*(\w+)\s+\w+\s*\(", Path(netlist).read_text(), re.M)
    masters = [m for m in masters if m not in ("module", "input", "output", "wire")]
    missing = sorted({m for m in masters if m not in sizes})
    if missing:
        print(f"floorplan: cells not in the LEF: {missing}", file=sys.stderr)
        return 1
    area = sum(sizes[m][0] for m in masters)            # total width on one row height
    tap = sizes.get("cideq_tap", (SITE_W, ROW_H))[0]
    row_w = area / ROWS / UTIL + 2 * tap
    core_w = math.ceil(row_w / SITE_W) * SITE_W
    core_w = max(core_w, 9.6)
    x0, y0 = MARGIN_X, MARGIN_Y
    x1, y1 = x0 + core_w, y0 + ROWS * ROW_H
    die_w, die_h = x1 + MARGIN_X, y1 + MARGIN_Y
    f = lambda v: f"{v:.2f}"
    from cideq.rules import Rules
    tap_distance = 2 * Rules()("tall.tap_distance")    # tall.tap_policy: a tap cell every 2 x tall.tap_distance
    print(f"CIDEQ_TAP_DISTANCE={f(tap_distance)} CIDEQ_CORE_X={f(x0)} CIDEQ_CORE_Y={f(y0)} CIDEQ_CORE_X2={f(x1)} CIDEQ_CORE_Y2={f(y1)} "
          f"CIDEQ_DIE_W={f(die_w)} CIDEQ_DIE_H={f(die_h)}")
    return 0


def cmd_masters(def_path):
    text = Path(def_path).read_text()
    comp = text.split("\nCOMPONENTS", 1)[1].split("END COMPONENTS", 1)[0]
    masters = Counter(re.findall(r"^\s*-\s+\S+\s+(\S+)", comp, re.M))
    print("masters: " + " ".join(f"{m}={n}" for m, n in sorted(masters.items())))
    other = sorted(m for m in masters if not m.startswith("cideq_"))
    if other:
        print(f"masters: non-cideq cells in the block: {other}")
        return 1
    return 0


def cmd_route_drc(rpt):
    text = Path(rpt).read_text() if Path(rpt).exists() else None
    if text is None:
        print(f"route: no {rpt}")
        return 1
    kinds = Counter(re.findall(r"violation type:\s*(.+)", text))
    n = sum(kinds.values())
    print(f"route: {n} detailed-router DRC violation(s)" + "".join(f"\n  {k}: {v}" for k, v in sorted(kinds.items())))
    return 1 if n else 0


def cmd_drc(lyrdb, log=None):
    import klayout.rdb as rdb
    if log and "Completed running Sg13g2_maximal checks" not in Path(log).read_text(errors="replace"):
        print(f"drc: the maximal deck did not run to its end (log: {log})")
        return 1
    db = rdb.ReportDatabase("drc")
    db.load(str(lyrdb))
    counts = Counter()
    for item in db.each_item():
        counts[db.category_by_id(item.category_id()).name()] += 1
    n = sum(counts.values())
    print(f"drc: {n} violation(s) in {Path(lyrdb).name}" + "".join(f"\n  {k}: {v}" for k, v in sorted(counts.items())))
    return 1 if n else 0


def cmd_lvs_gds(gds, out, top):
    """A copy of the routed GDS for LVS: every cell flattened into TOP, with the
    labels of the cells (not those of TOP) removed; the geometry stays the same
    (checked layer by layer).

    Our cells have no taps: their NMOS/PMOS bodies reach VSS/VDD only through
    cideq_tap in the block, so each cell extracted alone has floating body nets
    that its CDL does not have, and hierarchical LVS fails on every cell.  Flat,
    the cells' pin labels (A, Y, CK, Q on every instance) would become extra
    top-level ports.  Flattened without them, the block is compared device by
    device against the CDL (whose cell subcircuits the kit deck flattens to
    match) and the ports come only from the block's own labels.
    """
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    t = ly.cell(top)
    if t is None:
        print(f"lvs_gds: no cell {top} in {gds}")
        return 1
    before = {li: kdb.Region(t.begin_shapes_rec(li)).merged() for li in ly.layer_indexes()}
    dropped = 0
    for c in ly.each_cell():
        if c.cell_index() == t.cell_index():
            continue
        for li in ly.layer_indexes():
            texts = [s for s in c.shapes(li).each() if s.is_text()]
            dropped += len(texts)
            for s in texts:
                c.shapes(li).erase(s)
    t.flatten(-1, True)
    for c in [c for c in ly.each_cell() if c.cell_index() != t.cell_index()]:
        ly.delete_cell(c.cell_index())
    for li in ly.layer_indexes():
        after = kdb.Region(t.shapes(li)).merged()
        if not (after ^ before[li]).is_empty():
            info = ly.get_info(li)
            print(f"lvs_gds: geometry of layer {info.layer}/{info.datatype} changed")
            return 1
    ly.write(str(out))
    print(f"lvs_gds: {out}: flattened, {dropped} cell label(s) dropped, geometry identical")
    return 0


def cmd_lvs(log):
    text = Path(log).read_text(errors="replace") if Path(log).exists() else ""
    ok = "Congratulations! Netlists match." in text and "Comparison mode: PASS" in text
    print("lvs: " + ("PASS (netlists match)" if ok else f"FAIL (no match in {log})"))
    return 0 if ok else 1


def main(argv):
    cmds = {"lef": cmd_lef, "floorplan": cmd_floorplan, "masters": cmd_masters, "route_drc": cmd_route_drc,
            "drc": cmd_drc, "lvs": cmd_lvs, "lvs_gds": cmd_lvs_gds}
    if len(argv) < 2 or argv[1] not in cmds:
        print(__doc__, file=sys.stderr)
        return 2
    return cmds[argv[1]](*argv[2:])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
