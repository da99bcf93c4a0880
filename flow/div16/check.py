"""Helpers of run.sh for a block (div16, all_cells; python check.py COMMAND ...).

  lef LIB_GDS LIBERTY COMMITTED_LEF OUT_LEF   write the LEF, compare, pin-check, pin access
  floorplan LEF NETLIST                        print CIDEQ_* floorplan variables
  masters DEF                                  instance masters; fails on non-cideq cells
  route_drc RPT                                count router DRC violations
  drc LYRDB [LOG]                              count kit DRC items by category (LOG: maximal deck ran)
  lvs_gds GDS OUT TOP                          LVS copy: cells flattened, their labels dropped
  lvs LOG                                      read the LVS result
  supply GDS TOP                               every cell's VDD/VSS joined by metal to the block's pins
  sta STA_DIR [SPEC] [UNMET] [DESIGN]          the STA step's checks per corner; the violations
                                               must be exactly the "DESIGN STA" rows of UNMET
                                               (DESIGN div16 unless given; "" = default)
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
    lef.write_library_lef(lib_gds, out, liberty)
    committed, out = Path(committed), Path(out)
    if committed.exists():
        if committed.read_bytes() != out.read_bytes():
            print(f"lef: {committed} differs from the LEF written from {lib_gds}: regenerate and commit it "
                  f"(python -c 'from cideq.lef import write_library_lef; write_library_lef(\"{lib_gds}\", "
                  f"\"{committed}\", \"{liberty}\")')")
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


SUPPLIES = ("VDD", "VSS")


def supply_opens(gds, top):
    """The supply pins of placed cells that metal does not join to the block's pin of their name.

    Connectivity of metal and vias alone (Metal1 ... TopMetal2 through Via1 ... TopVia2; no Cont,
    no diffusion, no substrate), on a flattened copy: the kit's LVS deck joins every ptap to one
    substrate net, so a VSS rail cut off from the straps still matches there when its cells have
    ptaps of their own (KIT_NOTES; issue 19).  Probes: every VDD/VSS label of a placed cell
    (its rail) and every VDD/VSS label of TOP (the block's pins, on any metal).  Returns
    (problems, {supply: number of cell labels probed}); a problem is one line naming the cells
    (master and lower-left corner) on each net that is not the block's."""
    import klayout.db as kdb
    from cideq.checks.netlist import METALS, VIAS
    from cideq.rules import Rules
    R = Rules()
    ly = kdb.Layout()
    ly.read(str(gds))
    t = ly.cell(top)
    if t is None:
        return [f"supply: no cell {top} in {gds}"], {}
    li = {n: ly.find_layer(*R.layer(n)) for n in METALS + VIAS + [f"{m}.text" for m in METALS]}
    # the labels, before flattening: whose they are (the block's, or a placed cell's and which)
    labels = []                                            # (supply, metal, point, owner or None)
    bnd = ly.find_layer(*R.layer("prBoundary.boundary"))
    for m in METALS:
        if li[f"{m}.text"] is None:
            continue
        it = t.begin_shapes_rec(li[f"{m}.text"])
        while not it.at_end():
            sh = it.shape()
            if sh.is_text() and sh.text_string in SUPPLIES:
                p = it.trans() * kdb.Point(sh.text.trans.disp.x, sh.text.trans.disp.y)
                owner = None
                if it.path():                              # a placed cell's label: its instance
                    inst = it.path()[0].inst()
                    box = inst.cell.bbox_per_layer(bnd) if bnd is not None else inst.cell.bbox()
                    owner = (inst.cell.name, box.transformed(inst.trans).p1)
                labels.append((sh.text_string, m, p, owner))
            it.next()
    flat = t.dup()
    flat.flatten(-1, True)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, flat, []))
    l2n.threads = 1
    regs = {n: l2n.make_layer(li[n], n) for n in METALS + VIAS if li[n] is not None}
    for n in regs:
        l2n.connect(regs[n])
    for lower, via, upper in zip(METALS, VIAS, METALS[1:]):
        if all(x in regs for x in (lower, via, upper)):
            l2n.connect(regs[lower], regs[via])
            l2n.connect(regs[via], regs[upper])
    l2n.extract_netlist()

    def net_at(metal, p):
        if metal not in regs:
            return None
        n = l2n.probe_net(regs[metal], kdb.DPoint(p.x * ly.dbu, p.y * ly.dbu))
        return n.cluster_id if n is not None else None

    problems, probed = [], {s: 0 for s in SUPPLIES}
    pins = {s: {net_at(m, p) for s2, m, p, o in labels if o is None and s2 == s} - {None}
            for s in SUPPLIES}
    for s in SUPPLIES:
        if not pins[s]:
            problems.append(f"supply: {top} has no {s} pin label on metal")
    if pins["VDD"] & pins["VSS"]:
        problems.append("supply: the block's VDD and VSS pins are one metal net (short)")
    opens = {}
    for s, m, p, owner in labels:
        if owner is None:
            continue
        probed[s] += 1
        n = net_at(m, p)
        if n not in pins[s]:
            opens.setdefault((s, n), set()).add((owner[0], owner[1].x, owner[1].y))
    for (s, _), cells in sorted(opens.items(), key=lambda kv: (kv[0][0], sorted(kv[1]))):
        named = ", ".join(f"{m} at ({x * ly.dbu:.2f}, {y * ly.dbu:.2f})" for m, x, y in sorted(cells))
        problems.append(f"supply: {s} of {len(cells)} cell(s) on a metal net not joined to the "
                        f"block's {s} pin: {named}")
    flat.delete()
    return problems, probed


def cmd_supply(gds, top):
    """Every placed cell's VDD and VSS joined by metal and vias to the block's VDD and VSS pins."""
    problems, probed = supply_opens(gds, top)
    for line in problems:
        print(line)
    print(f"supply: {len(problems)} problem(s); {probed.get('VDD', 0)} VDD and "
          f"{probed.get('VSS', 0)} VSS cell label(s) probed by metal connectivity")
    return 1 if problems or not all(probed.values()) else 0


def cmd_lvs(log):
    text = Path(log).read_text(errors="replace") if Path(log).exists() else ""
    ok = "Congratulations! Netlists match." in text and "Comparison mode: PASS" in text
    print("lvs: " + ("PASS (netlists match)" if ok else f"FAIL (no match in {log})"))
    return 0 if ok else 1


# ---------------------------------------------------------------- STA (sta.tcl reports)

STA_KINDS = {   # report_check_types kind -> (what the limit column is, what the value column is, group by)
    "max_slew": ("max", "slew", "net"),
    "max_capacitance": ("max", "cap", "net"),
    "min_capacitance": ("min", "cap", "net"),
    "min_pulse_width": ("required", "width", "pin"),
    "min_period": ("period", "min period", "pin"),
}
# unmet.csv figures: "<design> STA <corner> <check> <net or pin>", listed under the issue that
# brought the design's STA in: a violation is met only by a row of its own design and issue
STA_ISSUES = {"div16": "6", "all_cells": "22"}
STA_DESIGN = "div16"               # the design when none is named


def sta_issue(design=STA_DESIGN):
    if design not in STA_ISSUES:
        raise KeyError(f"sta: no unmet.csv issue for design {design!r}: add it to check.py STA_ISSUES")
    return STA_ISSUES[design]


def sta_figure(design=STA_DESIGN):
    return f"{design} STA"


STA_SLACK_TOL = 0.002             # ns / pF: an unmet row's slack against the run's
STA_ROW = re.compile(r"^(\S+)(?: \((high|low)\))?\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+) \((MET|VIOLATED)\)\s*$")


def sta_rows(rpt):
    """check_<kind>.rpt -> [(pin, limit, value, slack)] (one per pin and edge)."""
    rows = []
    for line in Path(rpt).read_text().splitlines():
        m = STA_ROW.match(line)
        if m:
            rows.append((m.group(1), float(m.group(3)), float(m.group(4)), float(m.group(5))))
    return rows


ASYNC_GROUP = "asynchronous"      # OpenSTA's path group of recovery/removal checks
ASYNC_PIN = "RESET_B"             # the asynchronous input of the dividers: each must have both checks
CLOCK_PIN = "CK"                  # the dividers' clock input: each must have pulse-width and period checks
END_HEAD = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)\s*$")
END_ROW = re.compile(r"^(\S+)(?: \(([^)]*)\))?\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+) \((MET|VIOLATED)\)\s*$")


def sta_endpoints(rpt):
    """endpoints.rpt (report_checks -format end, every endpoint) -> [(check, group, pin, required,
    arrival, slack)]; check is setup/hold, or recovery/removal for the asynchronous group."""
    out, head = [], None
    for line in Path(rpt).read_text().splitlines():
        m = END_HEAD.match(line)
        if m:
            head = m.groups()
            continue
        m = END_ROW.match(line)
        if m and head:
            late = head[0].startswith("max")
            check = ("recovery" if late else "removal") if head[1] == ASYNC_GROUP else ("setup" if late else "hold")
            out.append((check, head[1], m.group(1), float(m.group(3)), float(m.group(4)), float(m.group(5))))
    return out


def sta_unmet(unmet_csv, design=STA_DESIGN):
    import csv
    rows = {}
    issue, figure = sta_issue(design), sta_figure(design)
    with open(unmet_csv, newline="") as f:
        for r in csv.DictReader(f):
            if r["issue"].strip() == issue and r["figure"].startswith(figure + " "):
                rows[r["figure"]] = r
    return rows


def load_spec(spec_csv=None):
    import importlib.util
    m = importlib.util.spec_from_file_location("div16_spec", Path(__file__).with_name("spec.py"))
    specpy = importlib.util.module_from_spec(m)
    m.loader.exec_module(specpy)
    return specpy.load(spec_csv)


def sta_findings(sta_dir, spec, design=STA_DESIGN):
    """The STA step's checks at every corner of the spec.  Returns (lines, violations,
    misses): one report line per corner and check; violations {figure: (target, measured,
    slack)}; misses: checks that did not run (a missing report, no min_period on the
    clock pins), which are failures, not passes."""
    import csv
    sta_dir = Path(sta_dir)
    figure = sta_figure(design)
    lines, violations, misses = [], {}, []
    for c in spec.corners:
        if not (sta_dir / c / "done").exists():
            misses.append(f"sta: {c} FAIL the STA step did not finish at this corner (no {sta_dir / c / 'done'})")
            continue
        net_of = {}
        with open(sta_dir / c / "pins.csv", newline="") as f:
            for r in csv.DictReader(f):
                net_of[r["pin"]] = r["net"]
        ends = sta_dir / c / "endpoints.rpt"
        if not ends.exists():
            misses.append(f"sta: {c} FAIL no {ends}")
            continue
        rows = sta_endpoints(ends)
        if not [r for r in rows if r[0] in ("setup", "hold")]:
            lines.append(f"sta: {c} setup/hold: no data paths (a divider chain: clock paths only)")
        for check in ("setup", "hold", "recovery", "removal"):
            got = [r for r in rows if r[0] == check]
            if check in ("recovery", "removal"):
                # every asynchronous input of a divider must be checked, or its reset is not timed
                want = sorted(p for p in net_of if p.endswith("/" + ASYNC_PIN))
                unchecked = sorted(set(want) - {r[2] for r in got})
                if unchecked:
                    misses.append(f"sta: {c} {check} FAIL no {check} check on {' '.join(unchecked)} (no input "
                                  f"delay on the reset port, or no {check} arc in the Liberty)")
            if not got:
                continue
            _, grp, pin, req, arr, s = min(got, key=lambda r: r[5])
            bad = sorted({r[2] for r in got if r[5] < 0})
            lines.append(f"sta: {c} {check} worst slack {s:.4f} ns at {pin} (required {req:.4f}, arrival "
                         f"{arr:.4f}, group {grp}) over {len(got)} endpoint(s): "
                         + ("met" if not bad else f"VIOLATED on {len(bad)}: {' '.join(bad)}"))
            for _c, grp, pin, req, arr, s in got:
                if s < 0:
                    what = {"setup": "setup", "hold": "hold", "recovery": "recovery (RESET_B release before the "
                            "next CK edge)", "removal": "removal (RESET_B release after the CK edge)"}[check]
                    fig = f"{figure} {c} {check} {pin}"
                    if fig not in violations or s < violations[fig][2]:
                        violations[fig] = (f"{what} slack >= 0 ns", f"slack {s:.3f} ns (group {grp})", s)
        ck_pins = set()
        for kind, (lim_name, val_name, group) in STA_KINDS.items():
            rpt = sta_dir / c / f"check_{kind}.rpt"
            if not rpt.exists():
                misses.append(f"sta: {c} {kind} FAIL no {rpt}")
                continue
            rows = sta_rows(rpt)
            if kind == "min_pulse_width":
                ck_pins = {p for p, *_ in rows}
                # every divider's clock pin is checked (the TSPC stages through cideq_apply_mpw,
                # a cell with a recovery/removal arc through its own Liberty table)
                unchecked = sorted(p for p in net_of if p.endswith("/" + CLOCK_PIN) and p not in ck_pins)
                if unchecked:
                    misses.append(f"sta: {c} min_pulse_width FAIL no pulse-width check on {' '.join(unchecked)}")
            if not rows:
                if kind == "min_period":
                    misses.append(f"sta: {c} min_period FAIL no clock pin has a min_period check (the Liberty gives "
                                  f"none): the divider's speed is not checked")
                else:
                    lines.append(f"sta: {c} {kind}: no check (no limit on any pin)")
                continue
            objs = {}
            for pin, lim, val, slack in rows:
                obj = net_of.get(pin, pin) if group == "net" else pin
                if obj not in objs or slack < objs[obj][2]:
                    objs[obj] = (lim, val, slack, pin)
            worst_obj = min(objs, key=lambda o: objs[o][2])
            lim, val, slack, pin = objs[worst_obj]
            bad = sorted(o for o in objs if objs[o][2] < 0)
            unit = "pF" if "cap" in kind else "ns"
            note = ""
            if kind == "min_pulse_width":
                unset = sorted(p for p, req, *_ in rows if req <= 0)
                if unset:
                    misses.append(f"sta: {c} min_pulse_width FAIL required width 0 on {' '.join(unset)}: "
                                  f"the Liberty pulse widths were not applied (sta.tcl, cideq_apply_mpw)")
            if kind == "min_period":
                missing = sorted(ck_pins - set(objs))
                if missing:
                    misses.append(f"sta: {c} min_period FAIL no min_period check on {' '.join(missing)}")
            lines.append(f"sta: {c} {kind} worst slack {slack:.4f} {unit} at {worst_obj}"
                         f"{' (' + pin + ')' if pin != worst_obj else ''} ({lim_name} {lim:.4f}, {val_name} {val:.4f}): "
                         + ("met" if not bad else f"VIOLATED on {len(bad)}: {' '.join(bad)}") + note)
            for o in bad:
                lim, val, s, pin = objs[o]
                target = {"max_slew": f"max slew <= {lim:.3f} ns", "max_capacitance": f"max cap <= {lim:.3f} pF",
                          "min_capacitance": f"min cap >= {lim:.3f} pF",
                          "min_pulse_width": f"pulse width >= {lim:.3f} ns",
                          "min_period": f"clock period {lim:.3f} ns >= min_period"}[kind]
                measured = {"min_period": f"min_period {val:.3f} ns (slack {s:.3f} ns)"}.get(
                    kind, f"{val:.3f} {unit} at {pin} (slack {s:.3f} {unit})")
                violations[f"{figure} {c} {kind} {o}"] = (target, measured, s)
    return lines, violations, misses


def sta_unmet_problems(violations, rows, unmet_name="unmet.csv", design=STA_DESIGN):
    """Every violation a row (with the run's slack), every row a violation."""
    problems = []
    issue = sta_issue(design)
    for fig, (target, measured, s) in sorted(violations.items()):
        r = rows.get(fig)
        if r is None:
            problems.append(f"sta: VIOLATION not in {unmet_name} (issue {issue}): {fig}; row: "
                            f"\"{fig}\",{target},{measured},{issue}")
            continue
        m = re.search(r"slack (-?[\d.]+)", r["measured"])
        if not m or abs(float(m.group(1)) - s) > STA_SLACK_TOL:
            problems.append(f"sta: {unmet_name} row {fig!r} says {r['measured']!r}, the run measured {measured}")
    for fig in sorted(set(rows) - set(violations)):
        problems.append(f"sta: {unmet_name} row {fig!r} (issue {issue}) is not violated in this run: remove it")
    return problems


def cmd_sta(sta_dir, spec_csv=None, unmet_csv=None, design=None):
    """One line per corner and check (worst slack and where); exits 1 unless every check
    ran and the violations are exactly the "<design> STA" rows of its issue in tests/unmet.csv
    (div16: issue 6)."""
    design = design or STA_DESIGN
    if design not in STA_ISSUES:
        print(f"sta: no unmet.csv issue for design {design!r}: add it to check.py STA_ISSUES")
        return 2
    spec = load_spec(spec_csv or None)
    unmet_csv = Path(unmet_csv or ROOT / "tests" / "unmet.csv")
    lines, violations, misses = sta_findings(sta_dir, spec, design)
    rows = sta_unmet(unmet_csv, design) if unmet_csv.exists() else {}
    problems = sta_unmet_problems(violations, rows, unmet_csv.name, design)
    for line in lines + problems + misses:
        print(line)
    print(f"sta: {len(violations)} violation(s) at {len(spec.corners)} corner(s), "
          f"{len(set(violations) & set(rows))} of them listed in {unmet_csv.name}; {len(misses)} check(s) missing")
    return 1 if problems or misses else 0

def main(argv):
    cmds = {"lef": cmd_lef, "floorplan": cmd_floorplan, "masters": cmd_masters, "route_drc": cmd_route_drc,
            "drc": cmd_drc, "lvs": cmd_lvs, "lvs_gds": cmd_lvs_gds, "supply": cmd_supply, "sta": cmd_sta}
    if len(argv) < 2 or argv[1] not in cmds:
        print(__doc__, file=sys.stderr)
        return 2
    return cmds[argv[1]](*argv[2:])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
