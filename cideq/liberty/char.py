"""Liberty characterization of the cideq cells from ngspice on extracted netlists.

    python -m cideq.liberty.char --out lib/cideq_tall_tt_1p20V_27C.lib [--workers 2]
        [--source extracted|kit-schematic|kit-extracted] [--cells cideq_inv_1,...]

Method (stated once, used everywhere):

* corner mos_tt, VDD 1.2 V, 27 °C; thresholds: delay 50 %, slew 20-80 % of VDD
  with slew_derate_from_library 1 (the kit's convention).  An input slew `s`
  is a linear ramp of 0-100 % duration s/0.6.
* one ngspice process per table point, one thread (`set num_threads=1` in the
  `.spiceinit` copied beside the deck), in build/run/char/<cell>/<point>/;
  at most `workers` processes at a time.
* cideq_inv_1: each point is one transient (A rises, settles, falls, settles)
  with Y loaded by C to ground.  cell_fall/fall_transition from the A rise,
  cell_rise/rise_transition from the A fall.  Internal energy per output
  transition = energy drawn from VDD in that half - C*VDD^2 for a rising
  output (the load's share, which OpenSTA counts as switching power).
  Pin capacitance = charge drawn from the input source / VDD, at the middle
  table point.
* cideq_tspc_div2: D cannot be set, the cell is its own toggle flip-flop.  CK
  gets 6 rising edges of slew s, Q is loaded by C; every edge from the second
  on must toggle Q (else the point fails).  The last two rising edges give one
  Q rise and one Q fall: cell_rise/cell_fall/transitions and the Q internal
  energy of that CK-rise half-period.  The CK falling half-period's energy is
  the CK pin's fall_power (rise_power 0: the Q arc carries it).  CK pin
  capacitance from the CK source charge at the middle point.
  min_pulse_width: bisection on one narrow high (low) CK pulse inside a normal
  train; pass = Q keeps toggling once per rising edge, at the first and last
  table slew.
* leakage: holds of 2 µs per input state in a (Gear) transient; VDD times the
  mean VDD current over the last 0.2 µs of each hold, in pW.  (The current
  after an edge has a subthreshold tail decaying about as 1/t: after 20 ns
  it is still several times the DC value; after 2 µs within a few %.)
* areas: prBoundary (189/4) width of the cell's GDS × 5.04 µm.

Netlist sources:  `extracted` (default) = Magic extraction of build/<short>.gds
with `pre_layout=0` added on every sg13_lv device; `kit-schematic` and
`kit-extracted` are stand-ins for development (kit sg13g2_inv_1, sg13g2_dfrbp_1
wired as a divider with Q_N->D, RESET_B high), recorded in the library comment
so that a re-simulation uses the same source.
"""
from __future__ import annotations

import argparse
import bisect
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from ..sim.extract import logical_lines
from .write import Group, num_list, write_file, fmt

REPO = Path(__file__).resolve().parents[2]
LIB_NAME = "cideq_tall_tt_1p20V_27C"
LIB_PATH = REPO / "lib" / f"{LIB_NAME}.lib"
RUN_ROOT = REPO / "build" / "run" / "char"
CORNER = "mos_tt"
VDD = 1.2
TEMP = 27.0
HEIGHT = 5.04                      # tall template, µm
SLEW_LO, SLEW_HI, DELAY_TH = 0.2, 0.8, 0.5
SOURCES = ("extracted", "kit-schematic", "kit-extracted")

# table indices (ns, pF); 5 × 5 keeps a full run to a few minutes on 2 cores
INV_SLEWS = (0.0186, 0.0966, 0.3294, 0.6408, 1.263)
CK_SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408)
LOADS = (0.001, 0.0102, 0.0234, 0.0648, 0.18)
MID = 2                            # middle index of the 5-point axes


class CharError(RuntimeError):
    pass


@dataclass
class CellDef:
    name: str
    short: str
    kind: str                      # comb | div2 | tap | fill
    pins: tuple = ()
    slews: tuple = ()
    loads: tuple = LOADS
    stand_in: str = ""             # kit cell used by the kit-* sources


CELLS = {
    "cideq_inv_1": CellDef("cideq_inv_1", "inv_1", "comb", ("A", "Y"), INV_SLEWS,
                           stand_in="sg13g2_inv_1"),
    "cideq_tspc_div2": CellDef("cideq_tspc_div2", "tspc_div2", "div2", ("CK", "Q"), CK_SLEWS,
                               stand_in="sg13g2_dfrbp_1"),
    "cideq_tspc_div2_2": CellDef("cideq_tspc_div2_2", "tspc_div2_2", "div2", ("CK", "Q"),
                                 CK_SLEWS, stand_in="sg13g2_dfrbp_1"),
    "cideq_tap": CellDef("cideq_tap", "tap", "tap", stand_in="sg13g2_fill_2"),
    "cideq_fill_1": CellDef("cideq_fill_1", "fill_1", "fill", stand_in="sg13g2_fill_1"),
}


# ================================================================ netlists ==

@dataclass
class Netlist:
    path: Path
    subckt: str
    ports: list
    extractor: str = ""


def gds_for(cell: CellDef) -> Path:
    for p in (REPO / "build" / f"{cell.short}.gds", REPO / "build" / "lib.gds"):
        if p.exists():
            return p
    raise CharError(f"no GDS for {cell.name}: expected build/{cell.short}.gds "
                    f"(top cell {cell.name}); run the cell build first")


def cell_width(gds: Path, top: str) -> float:
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        raise CharError(f"{gds}: no cell {top}")
    li = ly.find_layer(189, 4)
    c = ly.cell(top)
    box = c.bbox_per_layer(li) if li is not None else None
    if box is None or box.empty():
        raise CharError(f"{gds}: cell {top} has no prBoundary 189/4")
    return box.width() * ly.dbu


def area(cell: CellDef, source: str) -> float:
    if source == "extracted":
        w = cell_width(gds_for(cell), cell.name)
    else:
        w = cell_width(kit.path(kit.STDCELL_GDS), cell.stand_in)
    return round(w * HEIGHT, 6)


def _subckt_text(text: str, name: str) -> tuple[str, list[str]]:
    lines = logical_lines(text)
    for k, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == name:
            body = []
            for m in lines[k:]:
                body.append(m)
                if m.split() and m.split()[0].lower() == ".ends":
                    return "\n".join(body) + "\n", [t for t in tok[2:] if "=" not in t]
    raise CharError(f"no .subckt {name}")


def _pre_layout0(text: str) -> str:
    out = []
    for line in logical_lines(text):
        tok = line.split()
        if (tok and tok[0][:1] in "XxMm" and any(t.startswith("sg13_lv_") for t in tok)
                and "pre_layout" not in line):
            line = line.split("$")[0].rstrip() + " pre_layout=0"
        out.append(line)
    return "\n".join(out) + "\n"


def extract(gds: Path, top: str, run_dir: Path) -> tuple[Path, str]:
    """Extracted netlist with parasitic C and pre_layout=0, by the project's extractor
    (cideq.sim.extract.magic_extract, which also ties a tapless NWell to VDD)."""
    from ..sim.extract import magic_extract
    try:
        p = Path(magic_extract(gds, top, run_dir / "pex"))
    except Exception as e:  # ExtractError and kit errors: one message
        if isinstance(e, kit.NoKit):
            raise
        raise CharError(f"extraction of {top} from {gds} failed: {e}") from e
    if not re.search(r"^C\S*\s", p.read_text(), re.M):
        raise CharError(f"{p}: no parasitic capacitors in the extracted netlist")
    return p, "cideq.sim.extract.magic_extract"


def prepare_netlist(cell: CellDef, source: str, run_root: Path = RUN_ROOT) -> Netlist:
    """A netlist file with `.subckt <cell.name>` (ports by name), ready to include."""
    if source not in SOURCES:
        raise CharError(f"unknown source {source!r} (known: {', '.join(SOURCES)})")
    d = Path(run_root).resolve() / cell.name / "netlist"
    d.mkdir(parents=True, exist_ok=True)
    extractor = ""
    if source == "extracted":
        p, extractor = extract(gds_for(cell), cell.name, d)
        body, ports = _subckt_text(p.read_text(), cell.name)
        text = _pre_layout0(body)
    else:
        if source == "kit-schematic":
            inner, iports = _subckt_text(kit.path(kit.STDCELL_SPICE).read_text(), cell.stand_in)
            extractor = "kit schematic netlist"
        else:
            p, _ = extract(kit.path(kit.STDCELL_GDS), cell.stand_in, d)
            inner, iports = _subckt_text(p.read_text(), cell.stand_in)
            inner = _pre_layout0(inner)
            extractor = "magic on kit GDS"
        if cell.kind == "comb":
            ports = ["A", "Y", "VDD", "VSS"]
            conn = {p: p for p in iports}
        elif cell.kind == "div2":
            ports = ["CK", "Q", "VDD", "VSS"]
            conn = {"CLK": "CK", "Q": "Q", "Q_N": "QN", "D": "QN", "RESET_B": "VDD",
                    "VDD": "VDD", "VSS": "VSS"}
        else:
            raise CharError(f"{cell.name}: no netlist needed")
        text = (inner + f".subckt {cell.name} {' '.join(ports)}\n"
                f"X0 {' '.join(conn[p] for p in iports)} {cell.stand_in}\n.ends\n")
    out = d / f"{cell.name}.spice"
    out.write_text(f"* {cell.name} from {source} ({extractor})\n" + text)
    return Netlist(out, cell.name, ports, extractor)


# ================================================================ ngspice ===

def _spiceinit(folder: Path):
    src = kit.path(kit.NGSPICE_INIT).read_text()
    (folder / ".spiceinit").write_text(src + "\nset num_threads=1\n")


# (integration option, maxstep factor) tried in order when ngspice stops with
# "timestep too small": seen at PWL corners for some maxstep values (the time
# grid lands ~1e-24 s before a breakpoint); a slightly different maxstep avoids it.
TRAN_OPTIONS = {"timing": (("method=trap", 1.0), ("method=trap", 0.9), ("method=trap", 0.75),
                           ("method=gear reltol=1e-4", 0.6)),
                "static": (("method=gear reltol=1e-4", 1.0), ("method=gear reltol=1e-4", 0.9),
                           ("method=trap", 0.75))}


def run_spice(body: str, folder: Path, tstop: float, maxstep: float, vectors: list[str],
              kind: str = "timing") -> dict[str, list[float]]:
    """Run one ngspice (one thread) in `folder`; return the wrdata vectors.

    kind "timing": trapezoidal (its step-to-step ringing on supply currents
    cancels in the energy integrals); "static" (leakage holds): Gear, which
    does not ring, so a 0.2 µs mean of the VDD current is the leakage."""
    last = None
    for opt, f in TRAN_OPTIONS[kind]:
        tran = f"tran {maxstep * f:.4e} {tstop:.6e} 0 {maxstep * f:.4e}"
        try:
            return _run_spice(body, folder, tran, vectors, opt)
        except CharError as e:
            last = e
            if "timestep too small" not in str(e).lower():
                raise
    raise last


def _run_spice(body, folder, tran, vectors, option):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    _spiceinit(folder)
    for f in ("out.txt",):
        (folder / f).unlink(missing_ok=True)
    deck = (f"* cideq liberty characterization\n"
            f".lib '{kit.path(kit.MOS_LIB)}' {CORNER}\n"
            f".temp {fmt(TEMP)}\n"
            f".option {option}\n"
            f"{body}\n"
            ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
            f"{tran}\n"
            f"wrdata out.txt {' '.join(vectors)}\n"
            ".endc\n.end\n")
    (folder / "deck.cir").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    t0 = time.time()
    r = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=env,
                       capture_output=True, text=True)
    (folder / "ngspice.log").write_text(r.stdout + r.stderr)
    (folder / "run.txt").write_text(f"{option}\n{tran}\nrc {r.returncode}\n"
                                    f"seconds {time.time() - t0:.2f}\n")
    out = folder / "out.txt"
    if r.returncode != 0 or not out.exists():
        log = (r.stdout + r.stderr).splitlines()
        tail = "\n".join([x for x in log if "too small" in x][:1] + log[-15:])
        raise CharError(f"ngspice failed in {folder}:\n{tail}")
    lines = out.read_text().splitlines()
    names = lines[0].split()
    cols = [[] for _ in names]
    for line in lines[1:]:
        vals = line.split()
        if len(vals) != len(names):
            continue
        for c, v in zip(cols, vals):
            c.append(float(v))
    return dict(zip(names, cols))


# ============================================================ measurement ===

def cross(t, v, level, t_from, rising: bool) -> float:
    """First time >= t_from where v crosses `level` in the given direction."""
    k = max(1, bisect.bisect_left(t, t_from))
    for i in range(k, len(t)):
        a, b = v[i - 1], v[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a)
    raise CharError(f"no {'rising' if rising else 'falling'} crossing of {level} after {t_from}")


def value_at(t, v, x) -> float:
    i = bisect.bisect_left(t, x)
    if i <= 0:
        return v[0]
    if i >= len(t):
        return v[-1]
    t0, t1 = t[i - 1], t[i]
    return v[i - 1] + (v[i] - v[i - 1]) * (x - t0) / (t1 - t0) if t1 > t0 else v[i]


def integral(t, y, a, b) -> float:
    """Trapezoid integral of y over [a, b]."""
    i0 = bisect.bisect_right(t, a)
    i1 = bisect.bisect_left(t, b)
    xs = [a] + t[i0:i1] + [b]
    ys = [value_at(t, y, a)] + y[i0:i1] + [value_at(t, y, b)]
    return sum((xs[k + 1] - xs[k]) * (ys[k + 1] + ys[k]) / 2 for k in range(len(xs) - 1))


def mean(t, y, a, b) -> float:
    return integral(t, y, a, b) / (b - a)


def edge(t, v, t_from, rising):
    """(50 % time, 20-80 % transition) of the first edge after t_from, seconds."""
    lo, hi = SLEW_LO * VDD, SLEW_HI * VDD
    t50 = cross(t, v, DELAY_TH * VDD, t_from, rising)
    if rising:
        a = cross(t, v, lo, t_from, True)
        b = cross(t, v, hi, a, True)
    else:
        a = cross(t, v, hi, t_from, False)
        b = cross(t, v, lo, a, False)
    return t50, b - a


def pwl_clock(toggles, tr, start_high=False) -> str:
    """PWL text: a clock whose 50 % crossings are `toggles` (s), linear ramps of
    0-100 % duration tr.  Ramps closer than tr meet half-way: a runt pulse."""
    level = VDD if start_high else 0.0
    pts = [(0.0, level)]
    for k, x in enumerate(toggles):
        new = 0.0 if level else VDD
        slope = (new - level) / tr
        start, end = (x - tr / 2, level), (x + tr / 2, new)
        if k > 0 and x - toggles[k - 1] < tr:           # meets the previous ramp
            m = (x + toggles[k - 1]) / 2
            start = (m, VDD / 2 + slope * (m - x))
            pts[-1] = start
        else:
            pts.append(start)
        if k + 1 < len(toggles) and toggles[k + 1] - x < tr:
            m = (x + toggles[k + 1]) / 2
            end = (m, VDD / 2 + slope * (m - x))
        pts.append(end)
        level = new
    return "PWL(" + " ".join(f"{a:.6e} {b:.6g}" for a, b in pts) + ")"


def _maxstep(tr: float, load_pf: float) -> float:
    """Largest ngspice step (s): fine for fast edges, coarser for slow ones
    (the output edge slows with load); 0.5 ps delay accuracy on the kit dfrbp_1."""
    return max(1e-12, min(tr / 20, 2e-12 + 1e-10 * load_pf))


def _inst(nl: Netlist, conn: dict) -> str:
    missing = [p for p in nl.ports if p not in conn]
    if missing:
        raise CharError(f"{nl.subckt}: unexpected ports {missing} (known: {sorted(conn)})")
    return (f".include '{nl.path}'\n"
            f"X1 {' '.join(conn[p] for p in nl.ports)} {nl.subckt}\n"
            f"Vvdd nvdd 0 {VDD}\n")


# ------------------------------------------------------------- inverter ---

def sim_comb_point(nl: Netlist, slew_ns: float, load_pf: float, folder: Path) -> dict:
    """All figures of cideq_inv_1 at one (input slew, load) point (ns, pF, pJ)."""
    tr = slew_ns * 1e-9 / (SLEW_HI - SLEW_LO)
    c = load_pf * 1e-12
    hold = 1e-9 + 2 * tr + 20e-9 * load_pf
    t1 = 0.2e-9 + tr / 2                     # A rise (50 %)
    t2 = t1 + tr + hold                      # A fall (50 %)
    tstop = t2 + tr + hold
    body = (_inst(nl, {"A": "a", "Y": "y", "VDD": "nvdd", "VSS": "0"})
            + f"Va a 0 {pwl_clock([t1, t2], tr)}\n"
            + f"Cload y 0 {c:.6e}\n")
    maxstep = _maxstep(tr, load_pf)
    d = run_spice(body, folder, tstop, maxstep, ["v(a)", "v(y)", "i(vvdd)", "i(va)"])
    t, a, y, ivdd, ia = d["time"], d["v(a)"], d["v(y)"], d["i(vvdd)"], d["i(va)"]
    ra, fa = t1 - tr / 2, t2 - tr / 2        # ramp starts
    ta_r, _ = edge(t, a, ra, True)
    ty_f, tf = edge(t, y, ra, False)
    ta_f, _ = edge(t, a, fa, False)
    ty_r, trr = edge(t, y, fa, True)
    for when, lvl in ((fa, 0.0), (tstop, VDD)):
        if abs(value_at(t, y, when) - lvl) > 0.01 * VDD:
            raise CharError(f"{folder}: Y not settled at {when:.3e} s; lengthen the hold")
    e_rise_half = -VDD * integral(t, ivdd, ra, fa)           # Y falls
    e_fall_half = -VDD * integral(t, ivdd, fa, tstop)        # Y rises
    return {
        "cell_fall": (ty_f - ta_r) * 1e9, "fall_transition": tf * 1e9,
        "cell_rise": (ty_r - ta_f) * 1e9, "rise_transition": trr * 1e9,
        "fall_power": e_rise_half * 1e12,
        "rise_power": (e_fall_half - c * VDD * VDD) * 1e12,
        "rise_capacitance": -integral(t, ia, ra, fa) / VDD * 1e12,
        "fall_capacitance": integral(t, ia, fa, tstop) / VDD * 1e12,
    }


LEAK_HOLD = 2e-6          # s per input state; the subthreshold tail after an edge decays ~1/t
LEAK_AVG = 0.2e-6         # mean over the last 0.2 µs of each hold


def sim_comb_leakage(nl: Netlist, folder: Path) -> dict:
    hold, tr = LEAK_HOLD, 50e-12
    body = (_inst(nl, {"A": "a", "Y": "y", "VDD": "nvdd", "VSS": "0"})
            + f"Va a 0 {pwl_clock([hold], tr)}\n")
    d = run_spice(body, folder, 2 * hold, 20e-9, ["v(a)", "v(y)", "i(vvdd)"],
                  kind="static")
    t, ivdd = d["time"], d["i(vvdd)"]
    p0 = -VDD * mean(t, ivdd, hold - LEAK_AVG, hold - tr) * 1e12
    p1 = -VDD * mean(t, ivdd, 2 * hold - LEAK_AVG, 2 * hold) * 1e12
    return {"!A&Y": p0, "A&!Y": p1}


# -------------------------------------------------------------- divider ---

DIV_EDGES = 6


def _div_hold(tr, load_pf):
    return 0.5e-9 + 2 * tr + 15e-9 * load_pf


def _q_levels(t, q, samples):
    return [value_at(t, q, s) for s in samples]


def _toggles_ok(levels) -> bool:
    bits = []
    for v in levels:
        if v > 0.85 * VDD:
            bits.append(1)
        elif v < 0.15 * VDD:
            bits.append(0)
        else:
            return False
    return all(bits[k] != bits[k + 1] for k in range(len(bits) - 1))


def sim_div_point(nl: Netlist, slew_ns: float, load_pf: float, folder: Path) -> dict:
    tr = slew_ns * 1e-9 / (SLEW_HI - SLEW_LO)
    c = load_pf * 1e-12
    h = _div_hold(tr, load_pf)
    t0 = 0.3e-9 + tr / 2
    toggles = [t0 + k * h for k in range(2 * DIV_EDGES)]      # rise, fall, rise, ...
    tstop = toggles[-1] + h
    body = (_inst(nl, {"CK": "ck", "Q": "q", "VDD": "nvdd", "VSS": "0"})
            + f"Vck ck 0 {pwl_clock(toggles, tr)}\n"
            + f"Cload q 0 {c:.6e}\n")
    maxstep = _maxstep(tr, load_pf)
    d = run_spice(body, folder, tstop, maxstep, ["v(ck)", "v(q)", "i(vvdd)", "i(vck)"])
    t, ck, q, ivdd, ick = d["time"], d["v(ck)"], d["v(q)"], d["i(vvdd)"], d["i(vck)"]
    rises = toggles[0::2]
    # Q sampled just before each rising edge from the second: must alternate
    samples = [r - tr / 2 - 1e-12 for r in rises[1:]] + [tstop]
    if not _toggles_ok(_q_levels(t, q, samples)):
        raise CharError(f"{folder}: Q does not toggle once per CK rise at slew "
                        f"{slew_ns} ns, load {load_pf} pF")
    out = {}
    caps = {"rise_capacitance": [], "fall_capacitance": []}
    ck_fall = []
    for k in (DIV_EDGES - 2, DIV_EDGES - 1):
        r0 = rises[k] - tr / 2
        f0 = toggles[2 * k + 1] - tr / 2
        n0 = toggles[2 * k + 2] - tr / 2 if 2 * k + 2 < len(toggles) else tstop
        q_rises = value_at(t, q, r0) < VDD / 2
        tck, _ = edge(t, ck, r0, True)
        tq, tt = edge(t, q, r0, q_rises)
        e = -VDD * integral(t, ivdd, r0, f0)
        if q_rises:
            out.update(cell_rise=(tq - tck) * 1e9, rise_transition=tt * 1e9,
                       rise_power=(e - c * VDD * VDD) * 1e12)
        else:
            out.update(cell_fall=(tq - tck) * 1e9, fall_transition=tt * 1e9,
                       fall_power=e * 1e12)
        ck_fall.append(-VDD * integral(t, ivdd, f0, n0) * 1e12)
        caps["rise_capacitance"].append(-integral(t, ick, r0, f0) / VDD * 1e12)
        caps["fall_capacitance"].append(integral(t, ick, f0, n0) / VDD * 1e12)
    out["ck_fall_power"] = sum(ck_fall) / len(ck_fall)
    for k, v in caps.items():
        out[k] = sum(v) / len(v)
    return out


def sim_div_leakage(nl: Netlist, folder: Path) -> dict:
    hold, tr = LEAK_HOLD, 50e-12
    toggles = [hold * (k + 1) for k in range(5)]
    body = (_inst(nl, {"CK": "ck", "Q": "q", "VDD": "nvdd", "VSS": "0"})
            + f"Vck ck 0 {pwl_clock(toggles, tr)}\n")
    tstop = hold * 6
    d = run_spice(body, folder, tstop, 20e-9, ["v(ck)", "v(q)", "i(vvdd)"],
                  kind="static")
    t, ck, q, ivdd = d["time"], d["v(ck)"], d["v(q)"], d["i(vvdd)"]
    res: dict[str, list] = {}
    for k in range(1, 6):                       # skip the power-up phase
        end = hold * (k + 1) - tr
        when = ("CK" if value_at(t, ck, end) > VDD / 2 else "!CK") + \
               ("&Q" if value_at(t, q, end) > VDD / 2 else "&!Q")
        res.setdefault(when, []).append(-VDD * mean(t, ivdd, end - LEAK_AVG, end) * 1e12)
    return {w: sum(v) / len(v) for w, v in sorted(res.items())}


def _mpw_pass(nl: Netlist, slew_ns: float, width: float, high: bool, folder: Path) -> bool:
    tr = slew_ns * 1e-9 / (SLEW_HI - SLEW_LO)
    h = _div_hold(tr, 0.0)
    toggles = [0.3e-9 + tr / 2 + k * h for k in range(6)]      # 3 normal rises
    x = toggles[-1] + h
    if high:
        toggles += [x, x + width]                              # narrow high pulse
    else:
        toggles += [x, x + h, x + h + width]                   # rise, narrow low pulse
    last = toggles[-1]
    toggles += [last + h * (k + 1) for k in range(5)]
    tstop = toggles[-1] + h
    body = (_inst(nl, {"CK": "ck", "Q": "q", "VDD": "nvdd", "VSS": "0"})
            + f"Vck ck 0 {pwl_clock(toggles, tr)}\n")
    d = run_spice(body, folder, tstop, min(5e-12, tr / 10), ["v(ck)", "v(q)"])
    t, ck, q = d["time"], d["v(ck)"], d["v(q)"]
    rises = [x for k, x in enumerate(toggles) if k % 2 == 0]
    samples = [r - tr / 2 - 1e-12 for r in rises[1:]] + [tstop]
    return _toggles_ok(_q_levels(t, q, samples))


def search_mpw(nl: Netlist, slew_ns: float, high: bool, folder: Path, steps: int = 8) -> float:
    """Smallest passing CK pulse width (ns, 50 %-50 %), rounded up to the bisection step."""
    tr = slew_ns * 1e-9 / (SLEW_HI - SLEW_LO)
    lo, hi = 0.0, _div_hold(tr, 0.0)
    if not _mpw_pass(nl, slew_ns, hi, high, folder / "hi"):
        raise CharError(f"{folder}: a {hi:.3e} s pulse already fails")
    for k in range(steps):
        mid = (lo + hi) / 2
        if _mpw_pass(nl, slew_ns, mid, high, folder / f"b{k}"):
            hi = mid
        else:
            lo = mid
    return hi * 1e9


# ================================================================ library ===

def _lu(cell: CellDef) -> str:
    return f"delay_{cell.short}_5x5"


def _pw(cell: CellDef) -> str:
    return f"power_{cell.short}_5x5"


def _table(name, template, i1, i2, rows) -> Group:
    g = Group(name, (template,))
    g.cplx("index_1", num_list(i1))
    if i2 is not None:
        g.cplx("index_2", num_list(i2))
        g.cplx("values", *[num_list(r) for r in rows])
    else:
        g.cplx("values", num_list(rows))
    return g


def _grid(points, key, n1, n2):
    return [[points[(i, j)][key] for j in range(n2)] for i in range(n1)]


@dataclass
class Result:
    cell: CellDef
    area: float
    points: dict = field(default_factory=dict)     # (i, j) -> figures
    leakage: dict = field(default_factory=dict)
    mpw: dict = field(default_factory=dict)        # (high, slew index) -> ns


def library(results: list[Result], source: str, extractors: dict) -> Group:
    lib = Group("library", (LIB_NAME,))
    ex = "; ".join(f"{k}: {v}" for k, v in sorted(extractors.items()))
    lib.set("comment", f'"cideq.liberty.char source={source} corner={CORNER} ({ex})"')
    lib.set("delay_model", "table_lookup")
    lib.cplx("capacitive_load_unit", "1", "pf")
    for k, v in (("current_unit", '"1uA"'), ("leakage_power_unit", '"1pW"'),
                 ("pulling_resistance_unit", '"1kohm"'), ("time_unit", '"1ns"'),
                 ("voltage_unit", '"1V"')):
        lib.set(k, v)
    lib.set("default_cell_leakage_power", 0)
    lib.set("default_fanout_load", 1)
    lib.set("default_inout_pin_cap", 0.006)
    lib.set("default_input_pin_cap", 0.006)
    lib.set("default_leakage_power_density", 0)
    lib.set("default_max_transition", max(INV_SLEWS))
    lib.set("default_output_pin_cap", 0)
    lib.set("in_place_swap_mode", "match_footprint")
    for k in ("input_threshold_pct_fall", "input_threshold_pct_rise",
              "output_threshold_pct_fall", "output_threshold_pct_rise"):
        lib.set(k, int(DELAY_TH * 100))
    lib.set("nom_process", 1)
    lib.set("nom_temperature", TEMP)
    lib.set("nom_voltage", VDD)
    lib.set("slew_derate_from_library", 1)
    for k in ("fall", "rise"):
        lib.set(f"slew_lower_threshold_pct_{k}", int(SLEW_LO * 100))
        lib.set(f"slew_upper_threshold_pct_{k}", int(SLEW_HI * 100))
    oc = lib.add(Group("operating_conditions", (LIB_NAME,)))
    oc.set("process", 1).set("temperature", TEMP).set("voltage", VDD)
    lib.set("default_operating_conditions", LIB_NAME)
    for r in results:
        c = r.cell
        if c.kind in ("comb", "div2"):
            t = lib.add(Group("lu_table_template", (_lu(c),)))
            t.set("variable_1", "input_net_transition")
            t.set("variable_2", "total_output_net_capacitance")
            t.cplx("index_1", num_list(c.slews)).cplx("index_2", num_list(c.loads))
            p = lib.add(Group("power_lut_template", (_pw(c),)))
            p.set("variable_1", "input_transition_time")
            p.set("variable_2", "total_output_net_capacitance")
            p.cplx("index_1", num_list(c.slews)).cplx("index_2", num_list(c.loads))
        if c.kind == "div2":
            p = lib.add(Group("power_lut_template", (f"passive_{c.short}_5",)))
            p.set("variable_1", "input_transition_time")
            p.cplx("index_1", num_list(c.slews))
            m = lib.add(Group("lu_table_template", (f"mpw_{c.short}_2",)))
            m.set("variable_1", "constrained_pin_transition")
            m.cplx("index_1", num_list([c.slews[0], c.slews[-1]]))
    for r in results:
        lib.add(_cell_group(r))
    return lib


def _leak(g: Group, leak: dict):
    g.set("cell_leakage_power", sum(leak.values()) / len(leak))
    for when, v in leak.items():
        lp = g.add(Group("leakage_power"))
        lp.set("value", v).set("when", f'"{when}"')


def _arc_tables(tg: Group, pg: Group, r: Result):
    c = r.cell
    n1, n2 = len(c.slews), len(c.loads)
    for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        tg.add(_table(key, _lu(c), c.slews, c.loads, _grid(r.points, key, n1, n2)))
    for key in ("rise_power", "fall_power"):
        pg.add(_table(key, _pw(c), c.slews, c.loads, _grid(r.points, key, n1, n2)))


def _output_arc(g, c, r, pin, function, related, sense, kind):
    """Output pin with its one timing arc and internal power from `related`."""
    o = g.add(Group("pin", (pin,)))
    o.set("direction", '"output"').set("function", function)
    o.set("min_capacitance", min(c.loads)).set("max_capacitance", max(c.loads))
    tg = o.add(Group("timing"))
    tg.set("related_pin", f'"{related}"').set("timing_sense", sense)
    tg.set("timing_type", kind)
    pg = Group("internal_power")
    pg.set("related_pin", f'"{related}"')
    _arc_tables(tg, pg, r)
    o.add(pg)
    return o


def _input_pin(g, c, mid, pin, clock=False):
    """Input pin with its capacitances at the mid-table point."""
    i = g.add(Group("pin", (pin,)))
    if clock:
        i.set("clock", "true")
    i.set("direction", '"input"').set("max_transition", max(c.slews))
    i.set("capacitance", (mid["rise_capacitance"] + mid["fall_capacitance"]) / 2)
    i.set("rise_capacitance", mid["rise_capacitance"])
    i.set("fall_capacitance", mid["fall_capacitance"])
    return i


def _cell_group(r: Result) -> Group:
    c = r.cell
    g = Group("cell", (c.name,))
    g.set("area", r.area)
    if c.kind in ("tap", "fill"):
        g.set("cell_footprint", f'"{c.kind}"')
        g.set("cell_leakage_power", 0)
        g.set("dont_touch", "true").set("dont_use", "true")
        if c.kind == "fill":
            g.set("is_filler_cell", "true")
        # a tap has no standard Liberty flag: dont_use/dont_touch, the LEF marks it
        return g
    mid = r.points[(MID, MID)]
    if c.kind == "comb":
        g.set("cell_footprint", '"inv"')
        _leak(g, r.leakage)
        _output_arc(g, c, r, "Y", '"!(A)"', "A", "negative_unate", "combinational")
        _input_pin(g, c, mid, "A")
        return g
    # div2: a rising-edge flip-flop whose D is its own IQN
    g.set("cell_footprint", '"tspc_div2"')
    _leak(g, r.leakage)
    ff = g.add(Group("ff", ("IQ", "IQN")))
    ff.set("clocked_on", '"CK"').set("next_state", '"IQN"')
    _output_arc(g, c, r, "Q", '"IQ"', "CK", "non_unate", "rising_edge")
    ck = _input_pin(g, c, mid, "CK", clock=True)
    if r.mpw:
        m = ck.add(Group("timing"))
        m.set("related_pin", '"CK"').set("timing_type", "min_pulse_width")
        for key, high in (("rise_constraint", True), ("fall_constraint", False)):
            m.add(_table(key, f"mpw_{c.short}_2", [c.slews[0], c.slews[-1]], None,
                         [r.mpw[(high, 0)], r.mpw[(high, 1)]]))
    ip = ck.add(Group("internal_power"))
    ip.add(_table("rise_power", f"passive_{c.short}_5", c.slews, None,
                  [0.0] * len(c.slews)))
    ip.add(_table("fall_power", f"passive_{c.short}_5", c.slews, None,
                  [r.points[(i, 0)]["ck_fall_power"] for i in range(len(c.slews))]))
    return g


# ============================================================ orchestration =

def point_dir(cell: str, i: int, j: int, run_root: Path = RUN_ROOT, tag: str = "") -> Path:
    return run_root / cell / f"{tag}s{i}_c{j}"


def sim_point(cell: CellDef, nl: Netlist, slew: float, load: float, folder: Path) -> dict:
    if cell.kind == "comb":
        return sim_comb_point(nl, slew, load, folder)
    if cell.kind == "div2":
        return sim_div_point(nl, slew, load, folder)
    raise CharError(f"{cell.name}: no timing")


def characterize(out: Path | None = LIB_PATH, cells=None, source: str = "extracted",
                 workers: int = 2, run_root: Path = RUN_ROOT, mpw: bool = True,
                 log=print) -> Group:
    """Simulate every table point of `cells` (default: all) and write `out`."""
    if workers < 1:
        raise CharError("workers must be >= 1")
    names = list(cells) if cells else list(CELLS)
    defs = []
    for n in names:
        if n not in CELLS:
            raise CharError(f"unknown cell {n!r} (known: {', '.join(CELLS)})")
        defs.append(CELLS[n])
    t_start = time.time()
    run_root = Path(run_root).resolve()
    results = {c.name: Result(c, area(c, source)) for c in defs}
    netlists, extractors = {}, {}
    for c in defs:
        if c.kind in ("comb", "div2"):
            nl = prepare_netlist(c, source, run_root)
            netlists[c.name] = nl
            extractors[c.name] = nl.extractor

    jobs = []          # (callable, store)
    for c in defs:
        if c.name not in netlists:
            continue
        nl, res = netlists[c.name], results[c.name]
        for i, s in enumerate(c.slews):
            for j, ld in enumerate(c.loads):
                jobs.append((lambda c=c, nl=nl, s=s, ld=ld, i=i, j=j:
                             sim_point(c, nl, s, ld, point_dir(c.name, i, j, run_root)),
                             lambda v, res=res, i=i, j=j: res.points.__setitem__((i, j), v)))
        leak = sim_comb_leakage if c.kind == "comb" else sim_div_leakage
        jobs.append((lambda nl=nl, leak=leak, c=c: leak(nl, run_root / c.name / "leakage"),
                     lambda v, res=res: res.leakage.update(v)))
        if c.kind == "div2" and mpw:
            for k, s in enumerate((c.slews[0], c.slews[-1])):
                for high in (True, False):
                    folder = run_root / c.name / f"mpw_{'high' if high else 'low'}_s{k}"
                    jobs.append((lambda nl=nl, s=s, high=high, folder=folder:
                                 search_mpw(nl, s, high, folder),
                                 lambda v, res=res, high=high, k=k:
                                 res.mpw.__setitem__((high, k), v)))
    log(f"characterizing {', '.join(names)} from {source}: {len(jobs)} jobs, {workers} workers")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futs = [(pool.submit(f), store) for f, store in jobs]
        for fut, store in futs:
            store(fut.result())
    lib = library([results[n] for n in names], source, extractors)
    if out is not None:
        write_file(lib, Path(out), header=HEADER)
        log(f"wrote {out} in {time.time() - t_start:.0f} s")
    return lib


HEADER = ("/* cideq clock-divider cells, tall template, IHP SG13G2.\n"
          "   Generated by `python -m cideq.liberty.char`: do not edit by hand;\n"
          "   regenerate and compare with cideq.liberty.check.regen_compare. */\n\n")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m cideq.liberty.char", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", default=str(LIB_PATH))
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--source", default="extracted", choices=SOURCES)
    ap.add_argument("--cells", default="", help="comma-separated (default: all)")
    ap.add_argument("--no-mpw", action="store_true", help="skip the min_pulse_width search")
    ap.add_argument("--run-dir", default=str(RUN_ROOT))
    a = ap.parse_args(argv)
    try:
        characterize(Path(a.out), [c for c in a.cells.split(",") if c] or None, a.source,
                     a.workers, Path(a.run_dir), mpw=not a.no_mpw)
    except (CharError, kit.NoKit) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
