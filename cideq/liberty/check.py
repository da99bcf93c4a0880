"""Checks on the committed Liberty file.

(a) resim_arc(lib, cell, arc, index) -> (committed, measured)
    re-simulates one table point (a delay or transition, the clear arc, or a
    constraint by its search: recovery, removal, a pulse width); `arc_ok` applies
    max(5 %, 2 ps).
(b) regen_compare(old_lib, new_lib) -> [difference, ...]  (empty = equal):
    times 1 % or 0.5 ps; capacitances 1 % or 1e-5 pF (0.01 fF); internal
    energy 1 % or 1e-5 pJ (0.01 fJ); leakage 1 % or 0.5 pW; other numbers 1 %.
(c) sta_check(lib) -> (ok, log): OpenSTA reads the file, reports every cell,
    links a divider -> inverter netlist and times it; any warning or error fails.
(d) verilog_delays / sync_verilog(lib, vfile) / verilog_matches(lib, vfile):
    the `specify` numbers of cells/<cell>/<cell>.v are the Liberty cell_rise,
    cell_fall at the middle table point (index n//2 on both axes); a clear arc
    (cell_fall only) is a one-delay path; recovery and removal go into one
    $recrem (which, unlike $recovery / $removal, takes negative limits).

    python -m cideq.liberty.check sta LIB
    python -m cideq.liberty.check resim LIB CELL ARC I J     (ARC like CK->Q:cell_rise or
                                                    CK->RESET_B:recovery_rising:rise_constraint)
    python -m cideq.liberty.check regen OLD NEW
    python -m cideq.liberty.check verilog LIB VFILE... [--write]
    python -m cideq.liberty.check mpw-tcl LIB... --out FILE   (pulse-width limits for STA)
    python -m cideq.liberty.check limits-table LIB...         (markdown, docs/liberty.md)
    python -m cideq.liberty.check reset-table LIB...          (markdown, docs/liberty.md)
"""
from __future__ import annotations

import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from . import char
from .write import Group, Simple, numbers, read, table

# ------------------------------------------------------------------ common --

TIME_TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_constraint", "fall_constraint"}
POWER_TABLES = {"rise_power", "fall_power"}
RESIM_REL, RESIM_ABS_NS = 0.05, 0.002


def _lib(lib) -> Group:
    return lib if isinstance(lib, Group) else read(lib)


def _source(lib: Group) -> str:
    m = re.search(r"source=([\w-]+)", lib.get("comment", "") or "")
    return m.group(1) if m else "extracted"


def corner_of(lib: Group) -> "char.Corner":
    """The characterization corner named in the library comment (corner=mos_tt ...)."""
    m = re.search(r"corner=(\w+)", lib.get("comment", "") or "")
    for c in char.CORNERS.values():
        if m and c.model == m.group(1):
            return c
    raise ValueError(f"library {lib.name}: no known corner= in its comment")


def parse_arc(arc) -> tuple:
    """'A->Y:cell_rise' -> ('A', 'Y', 'cell_rise'); with a timing type,
    'CK->RESET_B:recovery_rising:rise_constraint' -> ('CK', 'RESET_B', 'rise_constraint',
    'recovery_rising'); a tuple is returned as it is."""
    if isinstance(arc, (tuple, list)):
        return tuple(arc)
    m = re.fullmatch(r"\s*(\w+)\s*->\s*(\w+)\s*:\s*(?:(\w+)\s*:\s*)?(\w+)\s*", arc)
    if not m:
        raise ValueError(f"arc {arc!r}: expected RELATED->PIN:[timing_type:]table, "
                         f"e.g. A->Y:cell_rise")
    return (m.group(1), m.group(2), m.group(4)) + ((m.group(3),) if m.group(3) else ())


def arc_group(lib: Group, cell: str, arc) -> Group:
    """The timing (or internal_power) group of `arc`."""
    related, pin, name, *ttype = parse_arc(arc)
    p = lib.one("cell", cell).one("pin", pin)
    kind = "internal_power" if name in POWER_TABLES else "timing"
    for g in p.find(kind):
        if (g.get("related_pin") or "").strip('"') != related or not g.find(name):
            continue
        if ttype and (g.get("timing_type") or "combinational") != ttype[0]:
            continue
        return g
    raise KeyError(f"{cell}: no {kind} {related}->{pin} {' '.join(ttype)} with {name}")


def arc_table(lib: Group, cell: str, arc) -> Group:
    return arc_group(lib, cell, arc).one(parse_arc(arc)[2])


# -------------------------------------------------------------- (a) resim --

def resim_value(cdef, nl, group: Group, name: str, x1: float, x2, folder: Path) -> float:
    """The figure of table `name` of timing `group` at index (x1, x2), simulated again by
    the characterization's own bench (a search for a constraint)."""
    ttype = group.get("timing_type") or "combinational"
    if ttype == "clear":
        return char.sim_clear_point(nl, x1, x2, folder)[name]
    if ttype in ("recovery_rising", "removal_rising"):
        f = char.search_recovery if ttype.startswith("recovery") else char.search_removal
        return char.reset_constraint_figure(f(nl, x1, x2, folder), x1, x2)
    if ttype == "min_pulse_width":
        if cdef.reset and (group.get("related_pin") or "").strip('"') == cdef.reset:
            return char.reset_mpw_figure(char.search_reset_pulse(nl, x1, folder))
        return char.mpw_figure(char.search_min_period(nl, x1, folder))
    return char.sim_point(cdef, nl, x1, x2, folder)[name]


def resim_arc(lib, cell: str, arc, index, run_root: Path = char.RUN_ROOT,
              source: str | None = None) -> tuple[float, float]:
    """Re-simulate table point `index` = (i, j) of `arc` (j ignored on a 1-D table);
    (committed, measured)."""
    g = _lib(lib)
    grp = arc_group(g, cell, arc)
    name = parse_arc(arc)[2]
    i1, i2, rows = table(grp.one(name))
    i, j = index
    committed = rows[i][j if i2 else 0]
    cdef = char.CELLS[cell]
    src = source or _source(g)
    nl = char.prepare_netlist(cdef, src, run_root, corner_of(g))
    ttype = grp.get("timing_type") or "comb"
    folder = char.point_dir(cell, i, j, run_root, tag=f"resim_{ttype}_{name}_")
    measured = resim_value(cdef, nl, grp, name, i1[i], i2[j] if i2 else None, folder)
    return committed, measured


def arc_ok(committed: float, measured: float, rel=RESIM_REL, abs_=RESIM_ABS_NS) -> bool:
    """The CI rule for one re-simulated point: within max(5 %, 2 ps)."""
    return abs(committed - measured) <= max(rel * abs(measured), abs_)


# -------------------------------------------------------------- (b) regen --

TOL_TIME = (0.01, 0.5e-3)        # ns
TOL_CAP = (0.01, 1e-5)           # pF
TOL_ENERGY = (0.01, 1e-5)        # pJ
TOL_LEAK = (0.01, 0.5)           # pW
TOL_OTHER = (0.01, 1e-9)
IGNORED = {"comment", "date", "revision"}
CAP_ATTRS = {"capacitance", "rise_capacitance", "fall_capacitance", "min_capacitance",
             "max_capacitance", "default_inout_pin_cap", "default_input_pin_cap",
             "default_output_pin_cap"}


def within(a: float, b: float, tol=TOL_TIME) -> bool:
    """The regeneration rule for one number: |a - b| <= max(rel x max(|a|, |b|), abs) of
    `tol` = (rel, abs); NaN equals only NaN."""
    if math.isnan(a) or math.isnan(b):
        return math.isnan(a) and math.isnan(b)
    rel, abs_ = tol
    return abs(a - b) <= max(rel * max(abs(a), abs(b)), abs_)


def tolerance_edges(x: float, tol=TOL_TIME, step: float = 1e-4) -> tuple:
    """The figures on a `step` grid (0.1 ps: a written limit's resolution) at the edges of
    within(., x, tol): (last within above x, first past it above, last within below, first
    past it below)."""
    base, out = round(x / step), []
    for d in (1, -1):
        m = 0
        while within(round((base + m + d) * step, 10), x, tol):
            m += d
        out += [round((base + m) * step, 10), round((base + m + d) * step, 10)]
    return tuple(out)


def _tol(path: list[str], group: Group, attr: str):
    gtype = group.type
    if gtype in TIME_TABLES:
        if attr == "index_2" and not gtype.endswith("_constraint"):
            return TOL_CAP                  # a delay table's load axis
        return TOL_TIME                     # a constraint's index_2 is a transition
    if gtype in POWER_TABLES:
        if attr == "index_2":
            return TOL_CAP
        if attr == "index_1":
            return TOL_TIME
        return TOL_ENERGY
    if gtype in ("lu_table_template", "power_lut_template"):
        cap = attr == "index_2" and group.get("variable_2") != "related_pin_transition"
        return TOL_CAP if cap else TOL_TIME
    if attr in CAP_ATTRS:
        return TOL_CAP
    if gtype == "leakage_power" or attr in ("cell_leakage_power",):
        return TOL_LEAK
    if "transition" in attr:
        return TOL_TIME
    return TOL_OTHER


def _numeric(s: str):
    try:
        return numbers(s)
    except ValueError:
        return None


def _cmp_value(where, old, new, tol, out):
    ov = _numeric(old if isinstance(old, str) else " ".join(old))
    nv = _numeric(new if isinstance(new, str) else " ".join(new))
    if ov is None or nv is None or not ov:
        if old != new:
            out.append(f"{where}: {old!r} != {new!r}")
        return
    if len(ov) != len(nv):
        out.append(f"{where}: {len(ov)} numbers, now {len(nv)}")
        return
    for k, (a, b) in enumerate(zip(ov, nv)):
        if not within(a, b, tol):
            out.append(f"{where}[{k}]: committed {a:g}, regenerated {b:g}")


def _cmp_group(path, old: Group, new: Group, out):
    where = "/".join(path)
    oa = [(n, v) for n, v in old.attrs if n not in IGNORED]
    na = [(n, v) for n, v in new.attrs if n not in IGNORED]
    if [n for n, _ in oa] != [n for n, _ in na]:
        out.append(f"{where}: attributes {[n for n, _ in oa]} != {[n for n, _ in na]}")
    else:
        for (n, ov), (_, nv) in zip(oa, na):
            a = ov.value if isinstance(ov, Simple) else ov.args
            b = nv.value if isinstance(nv, Simple) else nv.args
            _cmp_value(f"{where}.{n}", a, b, _tol(path, old, n), out)
    ok = [(g.type, g.args) for g in old.groups]
    nk = [(g.type, g.args) for g in new.groups]
    if ok != nk:
        out.append(f"{where}: groups {ok} != {nk}")
        return
    for og, ng in zip(old.groups, new.groups):
        label = og.type + (f"({','.join(og.args)})" if og.args else "")
        if og.type == "timing" or og.type == "internal_power":
            label += f"[{(og.get('related_pin') or '').strip(chr(34))}]"
        _cmp_group(path + [label], og, ng, out)


def regen_compare(old_lib, new_lib) -> list[str]:
    """Every difference beyond the stated tolerances (empty list = same library)."""
    out: list[str] = []
    _cmp_group([_lib(old_lib).type], _lib(old_lib), _lib(new_lib), out)
    return out


# --------------------------------------------------------------- (c) sta --

_PROBE_V = """module cideq_sta_probe (clk, out);
  input clk;
  output out;
  wire q;
  cideq_tspc_div2 u_div (.CK(clk), .Q(q));
  cideq_inv_1 u_inv (.A(q), .Y(out));
endmodule
"""


def sta_check(lib, sta: str = "sta") -> tuple[bool, str]:
    """OpenSTA reads `lib` (a path), reports every cell and, when the library has
    the divider and the inverter, times clk -> divider -> inverter -> out.
    ok is False on any line with 'warning' or 'error', or a missing path."""
    lib = Path(lib).resolve()
    g = read(lib)
    name = g.name
    cells = [c.name for c in g.find("cell")]
    with tempfile.TemporaryDirectory(prefix="cideq_sta_") as d:
        d = Path(d)
        lines = [f"read_liberty {lib}"]
        lines += [f"report_lib_cell {name}/{c}" for c in cells]
        probe = {"cideq_tspc_div2", "cideq_inv_1"} <= set(cells)
        if probe:
            (d / "probe.v").write_text(_PROBE_V)
            lines += [f"read_verilog {d / 'probe.v'}", "link_design cideq_sta_probe",
                      "create_clock -name clk -period 1.0 [get_ports clk]",
                      "set_input_transition 0.05 [get_ports clk]",
                      "set_load 0.01 [get_ports out]",
                      "set_output_delay 0 -clock clk [get_ports out]",
                      "report_checks -path_delay max -fields {slew cap} -digits 4",
                      "report_power -digits 6"]
        (d / "check.tcl").write_text("\n".join(lines) + "\n")
        r = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(d / "check.tcl")],
                           capture_output=True, text=True)
    log = r.stdout + r.stderr
    bad = [x for x in log.splitlines() if re.search(r"\b(warning|error)\b", x, re.I)]
    ok = r.returncode == 0 and not bad
    if probe and "u_div/Q" not in log.replace("u_div/Q ", "u_div/Q"):
        ok = False
        log += "\ncideq: the timed path does not go through u_div CK->Q\n"
    return ok, log


# ------------------------------------------------------ (e) pulse width --
# OpenSTA 3.1 applies a cell's min_pulse_width only when the cell also has a
# setup/hold-type arc (setup, hold, recovery, removal); the TSPC dividers have none
# (no D pin).  Their limit is enforced through SDC instead: mpw_tcl() gives an STA
# script the tables and a procedure that puts set_min_pulse_width on each such
# divider's CK pin, the value read from the table at the slew STA finds at that pin
# (clamped to the table).  A cell with such an arc (cideq_msr_div2: recovery and
# removal on RESET_B) is left to its own table, which OpenSTA then applies (a
# set_min_pulse_width would override it and hide whether the library was read).

CHECK_ARC = re.compile(r"(setup|hold|recovery|removal)_(rising|falling)")


def sta_honours_mpw(cell: Group) -> bool:
    """True when OpenSTA 3.1 applies `cell`'s own min_pulse_width (it has a setup, hold,
    recovery or removal arc)."""
    return any(CHECK_ARC.fullmatch(t.get("timing_type") or "")
               for p in cell.find("pin") for t in p.find("timing"))


def min_pulse_width(lib, cell: str, slew_ns: float) -> tuple[float, float]:
    """(high, low) min_pulse_width of `cell`'s clock pin at CK slew `slew_ns` (ns);
    linear in the slew between table points, clamped to the table's ends."""
    g = _lib(lib).one("cell", cell)
    for p in g.find("pin"):
        if p.get("clock") != "true":
            continue
        for t in p.find("timing"):
            if (t.get("timing_type") or "") != "min_pulse_width":
                continue
            out = []
            for key in ("rise_constraint", "fall_constraint"):
                i1, _, rows = table(t.one(key))
                out.append(char.interp(i1, rows[0], slew_ns))
            return out[0], out[1]
    raise KeyError(f"{cell}: no min_pulse_width")


def mpw_tcl(libs) -> str:
    """Tcl for an STA script: `set cideq_mpw(<cell>) {{slews} {high} {low}}` for each
    cell of `libs` with a min_pulse_width on its clock pin that OpenSTA would not apply
    itself (sta_honours_mpw), and `cideq_apply_mpw`, which puts
    set_min_pulse_width on every such instance's clock pin at the slew STA finds
    there (the same lookup as min_pulse_width(): linear, clamped to the table)."""
    out = ["# written by python -m cideq.liberty.check mpw-tcl from " +
           " ".join(Path(x).name for x in libs)]
    for lib in libs:
        for cell in _lib(lib).find("cell"):
            if sta_honours_mpw(cell):
                continue
            for p in cell.find("pin"):
                if p.get("clock") != "true":
                    continue
                for t in p.find("timing"):
                    if (t.get("timing_type") or "") != "min_pulse_width":
                        continue
                    i1, _, hi = table(t.one("rise_constraint"))
                    _, _, lo = table(t.one("fall_constraint"))
                    out.append(f"set cideq_mpw({cell.name}) {{{p.name} {{{' '.join(map(str, i1))}}} "
                               f"{{{' '.join(map(str, hi[0]))}}} {{{' '.join(map(str, lo[0]))}}}}}")
    out.append(_MPW_PROC)
    return "\n".join(out) + "\n"


_MPW_PROC = """proc cideq_interp {xs ys x} {
  if { $x <= [lindex $xs 0] } { return [lindex $ys 0] }
  for { set k 1 } { $k < [llength $xs] } { incr k } {
    set x1 [lindex $xs $k]
    if { $x <= $x1 } {
      set x0 [lindex $xs [expr {$k - 1}]]
      set y0 [lindex $ys [expr {$k - 1}]]
      return [expr {$y0 + ([lindex $ys $k] - $y0) * ($x - $x0) / ($x1 - $x0)}]
    }
  }
  return [lindex $ys end]
}
proc cideq_apply_mpw {} {
  global cideq_mpw
  set n 0
  foreach inst [get_cells *] {
    set ref [get_property $inst ref_name]
    if { ![info exists cideq_mpw($ref)] } { continue }
    lassign $cideq_mpw($ref) pin xs highs lows
    set p [get_pins [get_full_name $inst]/$pin]
    set s [get_property $p slew_max]
    set h [expr {ceil([cideq_interp $xs $highs $s] * 1e4) / 1e4}]
    set l [expr {ceil([cideq_interp $xs $lows $s] * 1e4) / 1e4}]
    set_min_pulse_width -high $h $p
    set_min_pulse_width -low $l $p
    incr n
  }
  return $n
}"""


def limits_table(libs) -> str:
    """Markdown: the clock limits of each divider (and the outputs' max_capacitance)
    in `libs`, one row per cell and file (docs/liberty.md quotes it)."""
    rows = ["| file | cell | min_period | min_pulse_width at the first CK slew | CK max_transition "
            "| output max_capacitance | output-slew limit |", "|---|---|---|---|---|---|---|"]
    for lib in libs:
        g = _lib(lib)
        m = re.search(r"output_slew_limit=([\d.]+)ns", g.get("comment", "") or "")
        for cell in g.find("cell"):
            pins = {p.name: p for p in cell.find("pin")}
            out = next((p for p in pins.values() if (p.get("direction") or "").strip('"') == "output"), None)
            if out is None or out.get("max_capacitance") is None:
                continue
            ck = pins.get("CK")
            mp = ck.get("min_period") if ck is not None else None
            w = min_pulse_width(g, cell.name, 0.0)[0] if mp is not None else None
            rows.append(f"| {Path(lib).name} | `{cell.name}` | {mp + ' ns' if mp else '—'} | "
                        f"{f'{w:.4g} ns' if w is not None else '—'} | "
                        f"{ck.get('max_transition') + ' ns' if mp else '—'} | "
                        f"{out.name} {out.get('max_capacitance')} pF | {m.group(1) + ' ns' if m else '—'} |")
    return "\n".join(rows) + "\n"


def reset_table(libs) -> str:
    """Markdown: the reset entries of each cell with a clear arc in `libs` (docs/liberty.md
    quotes it): the clear arc's cell_fall, recovery and removal at the first and the middle
    point of their tables, RESET_B's low min_pulse_width at its first slew, its capacitance."""
    rows = ["| file | cell | RESET_B->Q cell_fall (18.6 ps, 1 fF / mid) | recovery (first / mid) "
            "| removal (first / mid) | RESET_B min_pulse_width (18.6 ps) | RESET_B capacitance |",
            "|---|---|---|---|---|---|---|"]
    for lib in libs:
        g = _lib(lib)
        for cell in g.find("cell"):
            rb = [t for p in cell.find("pin") for t in p.find("timing")
                  if t.get("timing_type") == "clear"]
            if not rb:
                continue
            rel = rb[0].get("related_pin").strip('"')

            def pair(arc):
                _, _, r = table(arc_table(g, cell.name, arc))
                return f"{r[0][0]:.4g} / {r[len(r) // 2][len(r[0]) // 2]:.4g}"
            _, _, w = table(arc_table(g, cell.name, f"{rel}->{rel}:min_pulse_width:fall_constraint"))
            cap = cell.one("pin", rel).get("capacitance")
            rows.append(f"| {Path(lib).name} | `{cell.name}` | "
                        f"{pair(f'{rel}->Q:clear:cell_fall')} ns | "
                        f"{pair(f'CK->{rel}:recovery_rising:rise_constraint')} ns | "
                        f"{pair(f'CK->{rel}:removal_rising:rise_constraint')} ns | "
                        f"{w[0][0]:.4g} ns | {float(cap):.4g} pF |")
    return "\n".join(rows) + "\n"


# ------------------------------------------------------------ (d) verilog --

_SPEC = re.compile(
    r"(?P<pre>\(\s*(?:(?P<edge>posedge|negedge)\s+)?(?P<src>\w+)\s*=>\s*"
    r"(?:\(\s*(?P<dst1>\w+)\s*[+-]?:\s*[^()]*\)|(?P<dst2>\w+))\s*\)\s*=\s*\(\s*)"
    r"(?P<rise>[^,()]+?)(?:(?P<sep>\s*,\s*)(?P<fall>[^,()]+?))?(?P<post>\s*\)\s*;)")
# $recrem(posedge RESET_B, posedge CK, recovery, removal): both limits in one check, which
# (unlike $recovery / $removal) may be negative
_CHECK = re.compile(
    r"(?P<pre>\$recrem\s*\(\s*(?P<e1>posedge|negedge)\s+(?P<p1>\w+)\s*,\s*"
    r"(?P<e2>posedge|negedge)\s+(?P<p2>\w+)\s*,\s*)(?P<rise>[^,()]+?)(?P<sep>\s*,\s*)"
    r"(?P<fall>[^,()]+?)(?P<post>\s*[,)])")
_TS = re.compile(r"`timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s*/\s*(\d+)\s*(s|ms|us|ns|ps|fs)")
_NS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}
_EDGE = {"posedge": "rising", "negedge": "falling"}
CHECK_TYPES = ("setup", "hold", "recovery", "removal", "skew", "non_seq")


def _timescale(text: str) -> tuple[float, int]:
    """(unit in ns, decimals) from `timescale; default 1ns/1ps."""
    m = _TS.search(text)
    if not m:
        return 1.0, 3
    unit = int(m.group(1)) * _NS[m.group(2)]
    prec = int(m.group(3)) * _NS[m.group(4)]
    return unit, max(0, round(math.log10(unit / prec)))


def _mid(t: Group) -> float:
    i1, i2, rows = table(t)
    return rows[len(i1) // 2][len(i2) // 2 if i2 else 0]


def verilog_delays(lib, cell: str) -> dict[tuple[str, str], tuple]:
    """(related, pin) -> (cell_rise, cell_fall) in ns at the middle table point; an arc
    with one table (a clear arc: cell_fall only) -> (that value,)."""
    g = _lib(lib)
    out = {}
    for p in g.one("cell", cell).find("pin"):
        for t in p.find("timing"):
            ttype = t.get("timing_type") or "combinational"
            if ttype == "min_pulse_width" or ttype.startswith(CHECK_TYPES):
                continue
            vals = tuple(_mid(t.one(k)) for k in ("cell_rise", "cell_fall") if t.find(k))
            if vals:
                out[((t.get("related_pin") or "").strip('"'), p.name)] = vals
    return out


def verilog_checks(lib, cell: str) -> dict[tuple, tuple[float, float]]:
    """(constrained edge, pin, related edge, related pin) -> (recovery, removal) in ns at the
    middle table point, for each pin with both (Verilog $recrem)."""
    g = _lib(lib)
    out = {}
    for p in g.one("cell", cell).find("pin"):
        found = {}
        for t in p.find("timing"):
            m = re.fullmatch(r"(recovery|removal)_(rising|falling)", t.get("timing_type") or "")
            if not m:
                continue
            for k, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                if t.find(k):
                    key = (edge, p.name, "posedge" if m.group(2) == "rising" else "negedge",
                           (t.get("related_pin") or "").strip('"'))
                    found.setdefault(key, {})[m.group(1)] = _mid(t.one(k))
        for key, v in found.items():
            if set(v) == {"recovery", "removal"}:
                out[key] = (v["recovery"], v["removal"])
    return out


def _module(text: str) -> str:
    m = re.search(r"\bmodule\s+(\w+)", text)
    if not m:
        raise ValueError("no module in Verilog file")
    return m.group(1)


def _rewrite(lib, text: str) -> tuple[str, list[str]]:
    cell = _module(text)
    delays = verilog_delays(lib, cell)
    checks = verilog_checks(lib, cell)
    unit, dec = _timescale(text)
    problems, seen = [], set()

    def num(v):
        return f"{v / unit:.{dec}f}"

    def sub(m):
        dst = m.group("dst1") or m.group("dst2")
        key = (m.group("src"), dst)
        if key not in delays:
            problems.append(f"{cell}: specify path {key[0]} => {key[1]} has no Liberty arc")
            return m.group(0)
        seen.add(key)
        vals = delays[key]
        if (m.group("fall") is None) != (len(vals) == 1):
            problems.append(f"{cell}: specify path {key[0]} => {key[1]} has "
                            f"{1 if m.group('fall') is None else 2} delay(s), its Liberty arc "
                            f"{len(vals)} table(s)")
            return m.group(0)
        if len(vals) == 1:
            return m.group("pre") + num(vals[0]) + m.group("post")
        return m.group("pre") + num(vals[0]) + m.group("sep") + num(vals[1]) + m.group("post")

    def sub_check(m):
        key = (m.group("e1"), m.group("p1"), m.group("e2"), m.group("p2"))
        if key not in checks:
            problems.append(f"{cell}: $recrem({' '.join(key[:2])}, {' '.join(key[2:])}) has no "
                            f"Liberty recovery and removal")
            return m.group(0)
        seen.add(key)
        rec, rem = checks[key]
        return m.group("pre") + num(rec) + m.group("sep") + num(rem) + m.group("post")

    new = _CHECK.sub(sub_check, _SPEC.sub(sub, text))
    for key in delays:
        if key not in seen:
            problems.append(f"{cell}: Liberty arc {key[0]} -> {key[1]} has no specify path")
    for key in checks:
        if key not in seen:
            problems.append(f"{cell}: Liberty recovery/removal of {key[1]} has no $recrem")
    return new, problems


def _numbers_of(text: str) -> list[str]:
    out = []
    for rx in (_SPEC, _CHECK):
        for m in rx.finditer(text):
            out += [x for x in m.group("rise", "fall") if x is not None]
    return out


def sync_verilog(lib, vfile) -> bool:
    """Rewrite the specify numbers of `vfile` from the Liberty; True if changed."""
    vfile = Path(vfile)
    text = vfile.read_text()
    new, problems = _rewrite(lib, text)
    if problems:
        raise ValueError("; ".join(problems))
    if new != text:
        vfile.write_text(new)
        return True
    return False


def verilog_matches(lib, vfile) -> bool:
    """True when every specify number equals the Liberty value as sync_verilog writes it."""
    text = Path(vfile).read_text()
    new, problems = _rewrite(lib, text)
    if problems:
        return False
    # compare numerically, so 0.10 and 0.1 are the same number
    a, b = _numbers_of(text), _numbers_of(new)
    if not a or len(a) != len(b):
        return False
    try:
        return all(float(x) == float(y) for x, y in zip(a, b))
    except ValueError:
        return False


# ------------------------------------------------------------------- CLI --

def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv:
        print(__doc__)
        return 2
    cmd, rest = argv[0], argv[1:]
    if cmd == "sta":
        ok, log = sta_check(rest[0])
        print(log)
        return 0 if ok else 1
    if cmd == "resim":
        lib, cell, arc, i, j = rest[:5]
        c, m = resim_arc(lib, cell, arc, (int(i), int(j)))
        ok = arc_ok(c, m)
        print(f"{cell} {arc} [{i},{j}]: committed {c:.6g}, measured {m:.6g} "
              f"({'ok' if ok else 'FAIL'})")
        return 0 if ok else 1
    if cmd == "regen":
        d = regen_compare(rest[0], rest[1])
        for x in d:
            print(x)
        return 1 if d else 0
    if cmd == "limits-table":
        print(limits_table(rest), end="")
        return 0
    if cmd == "reset-table":
        print(reset_table(rest), end="")
        return 0
    if cmd == "mpw-tcl":
        if "--out" not in rest or rest.index("--out") + 1 >= len(rest):
            print("mpw-tcl LIB... --out FILE", file=sys.stderr)
            return 2
        k = rest.index("--out")
        libs, out = rest[:k] + rest[k + 2:], Path(rest[k + 1])
        missing = [x for x in libs if not Path(x).is_file()]
        if not libs or missing:
            print(f"mpw-tcl: no Liberty file {' '.join(missing) or '(none given)'}", file=sys.stderr)
            return 2
        out.write_text(mpw_tcl(libs))
        return 0
    if cmd == "verilog":
        write = "--write" in rest
        files = [x for x in rest[1:] if x != "--write"]
        bad = 0
        for f in files:
            if write:
                print(f"{f}: {'updated' if sync_verilog(rest[0], f) else 'unchanged'}")
            elif not verilog_matches(rest[0], f):
                print(f"{f}: specify delays differ from {rest[0]}")
                bad += 1
        return 1 if bad else 0
    print(f"unknown command {cmd!r}\n{__doc__}", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
