"""Liberty characterization of the cideq cells from ngspice on extracted netlists.

    python -m cideq.liberty.char --corner tt|ss|ff [--out FILE] [--workers 2]
        [--source extracted|kit-schematic|kit-extracted] [--cells cideq_inv_1,...] [--no-limits]
        [--confirm COMMITTED]   (the brackets of the "confirmation" section, as CI runs them)

Method (stated once, used everywhere; docs/liberty.md):

* corners (CORNERS): tt mos_tt 1.20 V 27 °C, ss mos_ss 1.08 V 125 °C, ff mos_ff
  1.32 V -40 °C, one file each, named like the kit's (lib/cideq_tall_typ_1p20V_27C.lib,
  ..._slow_1p08V_125C.lib, ..._fast_1p32V_m40C.lib); thresholds: delay 50 %, slew 20-80 % of VDD
  with slew_derate_from_library 1 (the kit's convention).  An input slew `s`
  is a linear ramp of 0-100 % duration s/0.6.
* one ngspice process per table point, one thread (`set num_threads=1` in the
  `.spiceinit` copied beside the deck), in build/run/char/<corner>/<cell>/<point>/;
  at most `workers` processes at a time.
* cideq_inv_1: each point is one transient (A rises, settles, falls, settles)
  with Y loaded by C to ground.  cell_fall/fall_transition from the A rise,
  cell_rise/rise_transition from the A fall.  Internal energy per output
  transition = energy drawn from VDD in that half - C*VDD^2 for a rising
  output (the load's share, which OpenSTA counts as switching power).
  Pin capacitance = charge drawn from the input source / VDD, at the middle
  table point.  The buffers (cideq_buf_1, _4, _16) alike, Y = A; cideq_buf_16's
  loads are 4 x LOADS (its transition reaches the output-slew limit near 0.3 pF).
* cideq_tspc_div2: D cannot be set, the cell is its own toggle flip-flop.  CK
  gets 6 rising edges of slew s, Q is loaded by C; every edge from the second
  on must toggle Q (else the point fails).  The last two rising edges give one
  Q rise and one Q fall: cell_rise/cell_fall/transitions and the Q internal
  energy of that CK-rise half-period.  The CK falling half-period's energy is
  the CK pin's fall_power (rise_power 0: the Q arc carries it).  CK pin
  capacitance from the CK source charge at the middle point.
  Clock limits (min_period, min_pulse_width, CK max_transition, output
  max_capacitance): see the "clock limits" section below.  The CK table's last
  slew is the corner's CK max_transition.
* cideq_msr_div2 (a divider with RESET_B, CellDef.reset): the CK->Q arc and the
  clock limits as above with RESET_B held high by its own source; its points
  start in reset and take 3 rising edges (static: nothing to settle).  The reset
  entries (ff clear, the RESET_B->Q clear arc measured with CK low, recovery and
  removal, RESET_B's low min_pulse_width, RESET_B's capacitance, leakage states
  with RESET_B): see the "reset" section below.
* leakage: holds of 2 µs per state in a Gear transient (reltol 1e-5); the
  floor of the supply power in the state (the smallest 0.1 µs running mean from
  0.1 µs after entering it), in pW; dividers: the median of three occurrences
  of each (CK, Q) state, each held after a brisk clock (docs/liberty.md says
  why); a divider with RESET_B then has its two reset states (CK low, high).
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
import functools
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import kit
from ..sim.extract import logical_lines
from .write import Group, num_list, table, write_file, fmt

REPO = Path(__file__).resolve().parents[2]
RUN_ROOT = REPO / "build" / "run" / "char"
REPORT = REPO / "reports" / "temp_sweep.csv"      # the divider bench's figures (min_period)


@dataclass(frozen=True)
class Corner:
    """One characterization corner: MOS model section, supply, temperature, file name
    (named like the kit's sg13g2_stdcell_{typ,slow,fast}_*.lib)."""
    key: str
    model: str
    vdd: float
    temp: float
    lib_name: str

    @property
    def path(self) -> Path:
        return REPO / "lib" / f"{self.lib_name}.lib"


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.20, 27.0, "cideq_tall_typ_1p20V_27C"),
    "ss": Corner("ss", "mos_ss", 1.08, 125.0, "cideq_tall_slow_1p08V_125C"),
    "ff": Corner("ff", "mos_ff", 1.32, -40.0, "cideq_tall_fast_1p32V_m40C"),
}
TT = CORNERS["tt"]
LIB_NAME = TT.lib_name             # the typical file: Verilog specify delays, the block's tt corner
LIB_PATH = TT.path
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
    kind: str                      # comb | div2 | tie | tap | fill
    pins: tuple = ()
    slews: tuple = ()
    loads: tuple = LOADS
    stand_in: str = ""             # kit cell used by the kit-* sources
    invert: bool = True            # comb: Y = !A (inverter) or Y = A (buffer)
    level: int = 1                 # tie: the output's level
    reset: str = ""                # div2: its asynchronous active-low clear pin (Q = 0 while low)


CELLS = {
    "cideq_inv_1": CellDef("cideq_inv_1", "inv_1", "comb", ("A", "Y"), INV_SLEWS,
                           stand_in="sg13g2_inv_1"),
    "cideq_tspc_div2": CellDef("cideq_tspc_div2", "tspc_div2", "div2", ("CK", "Q"), CK_SLEWS,
                               stand_in="sg13g2_dfrbp_1"),
    "cideq_tspc_div2_2": CellDef("cideq_tspc_div2_2", "tspc_div2_2", "div2", ("CK", "Q"),
                                 CK_SLEWS, stand_in="sg13g2_dfrbp_1"),
    "cideq_buf_1": CellDef("cideq_buf_1", "buf_1", "comb", ("A", "Y"), INV_SLEWS,
                           stand_in="sg13g2_buf_1", invert=False),
    "cideq_buf_4": CellDef("cideq_buf_4", "buf_4", "comb", ("A", "Y"), INV_SLEWS,
                           stand_in="sg13g2_buf_4", invert=False),
    # loads x 4: its output transition reaches the output-slew limit near 0.3 pF, past
    # LOADS' 0.18 pF (its max_capacitance would be the table's end)
    "cideq_buf_16": CellDef("cideq_buf_16", "buf_16", "comb", ("A", "Y"), INV_SLEWS,
                            loads=tuple(round(4 * x, 6) for x in LOADS),
                            stand_in="sg13g2_buf_16", invert=False),
    "cideq_msr_div2": CellDef("cideq_msr_div2", "msr_div2", "div2", ("CK", "RESET_B", "Q"),
                              CK_SLEWS, stand_in="sg13g2_dfrbp_1", reset="RESET_B"),
    "cideq_tiehi": CellDef("cideq_tiehi", "tiehi", "tie", ("HI",), level=1),
    "cideq_tielo": CellDef("cideq_tielo", "tielo", "tie", ("LO",), level=0),
    "cideq_tap": CellDef("cideq_tap", "tap", "tap", stand_in="sg13g2_fill_2"),
    "cideq_fill_1": CellDef("cideq_fill_1", "fill_1", "fill", stand_in="sg13g2_fill_1"),
}


# ================================================================ netlists ==

@dataclass
class Netlist:
    """An extracted (or stand-in) subcircuit and the corner it is simulated at."""
    path: Path
    subckt: str
    ports: list
    extractor: str = ""
    corner: Corner = TT
    source: str = "extracted"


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


def check_bodies(spice: Path, name: str):
    """Refuse a netlist with a body not tied as the row ties it (NMOS to VSS, PMOS to
    VDD): a floating substrate reads the inverter's fall 8-10 % fast and its
    leakage 1.7x high (KIT_NOTES)."""
    from ..sim.extract import body_tie_problems
    bad = body_tie_problems(spice, name)
    if bad:
        raise CharError(f"{spice}: {len(bad)} device(s) with an untied body, e.g. {bad[0]}")


def prepare_netlist(cell: CellDef, source: str, run_root: Path = RUN_ROOT,
                    corner: Corner = TT) -> Netlist:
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
        check_bodies(p, cell.name)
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
            conn = {p: "Y" if p == "X" else p for p in iports}     # kit buffers: X
        elif cell.kind == "div2":
            ports = ["CK"] + ([cell.reset] if cell.reset else []) + ["Q", "VDD", "VSS"]
            conn = {"CLK": "CK", "Q": "Q", "Q_N": "QN", "D": "QN",
                    "RESET_B": cell.reset or "VDD", "VDD": "VDD", "VSS": "VSS"}
        else:
            raise CharError(f"{cell.name}: no kit stand-in netlist for a {cell.kind} cell")
        text = (inner + f".subckt {cell.name} {' '.join(ports)}\n"
                f"X0 {' '.join(conn[p] for p in iports)} {cell.stand_in}\n.ends\n")
    out = d / f"{cell.name}.spice"
    out.write_text(f"* {cell.name} from {source} ({extractor})\n" + text)
    return Netlist(out, cell.name, ports, extractor, corner, source)


# ================================================================ ngspice ===

def _spiceinit(folder: Path):
    src = kit.path(kit.NGSPICE_INIT).read_text()
    (folder / ".spiceinit").write_text(src + "\nset num_threads=1\n")


# (integration option, maxstep factor) tried in order when ngspice stops with
# "timestep too small": seen at PWL corners for some maxstep values (the time
# grid lands ~1e-24 s before a breakpoint); a slightly different maxstep avoids it.
LEAK_OPTION = "method=gear reltol=1e-5"    # leakage holds; at 1e-4 a hold could read 2-4x high
TRAN_OPTIONS = {"timing": (("method=trap", 1.0), ("method=trap", 0.9), ("method=trap", 0.75),
                           ("method=gear reltol=1e-4", 0.6)),
                "leakage": ((LEAK_OPTION, 1.0), (LEAK_OPTION, 0.9), (LEAK_OPTION, 0.75))}


def run_spice(body: str, folder: Path, tstop: float, maxstep: float, vectors: list[str],
              kind: str = "timing", corner: Corner = TT) -> dict[str, list[float]]:
    """Run one ngspice (one thread) in `folder`; return the wrdata vectors.

    kind "timing": trapezoidal (its step-to-step ringing on supply currents
    cancels in the energy integrals); "leakage" (held states): Gear, reltol 1e-5,
    which does not ring, so a running mean of the VDD current is the leakage."""
    last = None
    for opt, f in TRAN_OPTIONS[kind]:
        tran = f"tran {maxstep * f:.4e} {tstop:.6e} 0 {maxstep * f:.4e}"
        try:
            return _run_spice(body, folder, tran, vectors, opt, corner)
        except CharError as e:
            last = e
            if "timestep too small" not in str(e).lower():
                raise
    raise last


def _run_spice(body, folder, tran, vectors, option, corner: Corner = TT):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    _spiceinit(folder)
    for f in ("out.txt",):
        (folder / f).unlink(missing_ok=True)
    deck = (f"* cideq liberty characterization\n"
            f".lib '{kit.path(kit.MOS_LIB)}' {corner.model}\n"
            f".temp {fmt(corner.temp)}\n"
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


def edge(t, v, t_from, rising, vdd):
    """(50 % time, 20-80 % transition) of the first edge after t_from, seconds."""
    lo, hi = SLEW_LO * vdd, SLEW_HI * vdd
    t50 = cross(t, v, DELAY_TH * vdd, t_from, rising)
    if rising:
        a = cross(t, v, lo, t_from, True)
        b = cross(t, v, hi, a, True)
    else:
        a = cross(t, v, hi, t_from, False)
        b = cross(t, v, lo, a, False)
    return t50, b - a


def pwl_clock(toggles, tr, vdd, start_high=False) -> str:
    """PWL text: a clock whose 50 % crossings are `toggles` (s), linear ramps of
    0-100 % duration tr.  Ramps closer than tr meet half-way: a runt pulse."""
    level = vdd if start_high else 0.0
    pts = [(0.0, level)]
    for k, x in enumerate(toggles):
        new = 0.0 if level else vdd
        slope = (new - level) / tr
        start, end = (x - tr / 2, level), (x + tr / 2, new)
        if k > 0 and x - toggles[k - 1] < tr:           # meets the previous ramp
            m = (x + toggles[k - 1]) / 2
            start = (m, vdd / 2 + slope * (m - x))
            pts[-1] = start
        else:
            pts.append(start)
        if k + 1 < len(toggles) and toggles[k + 1] - x < tr:
            m = (x + toggles[k + 1]) / 2
            end = (m, vdd / 2 + slope * (m - x))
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
            f"Vvdd nvdd 0 {nl.corner.vdd}\n")


def _div_inst(nl: Netlist, rb: str = "") -> str:
    """A divider's instance: CK on ck, Q on q; a resettable one's RESET_B on rb, from its
    own source (its gate current is not the cell's supply), held high unless `rb` gives
    its waveform."""
    conn = {"CK": "ck", "Q": "q", "VDD": "nvdd", "VSS": "0"}
    if "RESET_B" not in nl.ports:
        return _inst(nl, conn)
    return (_inst(nl, dict(conn, RESET_B="rb"))
            + f"Vrb rb 0 {rb or fmt(nl.corner.vdd)}\n")


# ------------------------------------------------------------- inverter ---

def sim_comb_point(nl: Netlist, slew_ns: float, load_pf: float, folder: Path,
                   invert: bool = True) -> dict:
    """All figures of an inverter (invert) or a buffer at one (input slew, load) point
    (ns, pF, pJ)."""
    vdd = nl.corner.vdd
    tr = slew_ns * 1e-9 / (SLEW_HI - SLEW_LO)
    c = load_pf * 1e-12
    hold = 1e-9 + 2 * tr + 20e-9 * load_pf
    t1 = 0.2e-9 + tr / 2                     # A rise (50 %)
    t2 = t1 + tr + hold                      # A fall (50 %)
    tstop = t2 + tr + hold
    body = (_inst(nl, {"A": "a", "Y": "y", "VDD": "nvdd", "VSS": "0"})
            + f"Va a 0 {pwl_clock([t1, t2], tr, vdd)}\n"
            + f"Cload y 0 {c:.6e}\n")
    maxstep = _maxstep(tr, load_pf)
    d = run_spice(body, folder, tstop, maxstep, ["v(a)", "v(y)", "i(vvdd)", "i(va)"],
                  corner=nl.corner)
    t, a, y, ivdd, ia = d["time"], d["v(a)"], d["v(y)"], d["i(vvdd)"], d["i(va)"]
    ra, fa = t1 - tr / 2, t2 - tr / 2        # ramp starts
    ta_r, _ = edge(t, a, ra, True, vdd)
    ty_1, tt_1 = edge(t, y, ra, not invert, vdd)             # Y after A rises
    ta_f, _ = edge(t, a, fa, False, vdd)
    ty_2, tt_2 = edge(t, y, fa, invert, vdd)                 # Y after A falls
    for when, lvl in ((fa, 0.0 if invert else vdd), (tstop, vdd if invert else 0.0)):
        if abs(value_at(t, y, when) - lvl) > 0.01 * vdd:
            raise CharError(f"{folder}: Y not settled at {when:.3e} s; lengthen the hold")
    e_1 = -vdd * integral(t, ivdd, ra, fa)                   # A rises
    e_2 = -vdd * integral(t, ivdd, fa, tstop)                # A falls
    (tyf, ttf, taf, ef), (tyr, ttr, tar, er) = (
        ((ty_1, tt_1, ta_r, e_1), (ty_2, tt_2, ta_f, e_2)) if invert
        else ((ty_2, tt_2, ta_f, e_2), (ty_1, tt_1, ta_r, e_1)))
    return {
        "cell_fall": (tyf - taf) * 1e9, "fall_transition": ttf * 1e9,
        "cell_rise": (tyr - tar) * 1e9, "rise_transition": ttr * 1e9,
        "fall_power": ef * 1e12,
        "rise_power": (er - c * vdd * vdd) * 1e12,
        "rise_capacitance": -integral(t, ia, ra, fa) / vdd * 1e12,
        "fall_capacitance": integral(t, ia, fa, tstop) / vdd * 1e12,
    }


LEAK_HOLD = 2e-6          # s per held state
LEAK_FROM = 0.1e-6        # the floor is looked for from this age of the state on
LEAK_WINDOW = 0.1e-6      # running mean of the supply current


def leak_floor(t, ivdd, vdd, a, b) -> float:
    """pW: the floor of the supply power in the state held over [a, b]: the smallest
    LEAK_WINDOW running mean from LEAK_FROM after entering it.  A static state's floor
    is its DC value (the ~1/t tail after the edge has decayed); a TSPC state with a
    floating node has none (its current falls after the edge, then rises as the node
    droops: at ss 125 C a held CK&Q turns into a crowbar within 2 us): its floor is
    the least it draws."""
    best, x = None, a + LEAK_FROM
    while x + LEAK_WINDOW <= b + 1e-15:
        p = -vdd * mean(t, ivdd, x, x + LEAK_WINDOW) * 1e12
        best = p if best is None else min(best, p)
        x += LEAK_WINDOW / 4
    return best


def sim_comb_leakage(nl: Netlist, folder: Path, invert: bool = True) -> dict:
    vdd = nl.corner.vdd
    hold, tr = LEAK_HOLD, 50e-12
    body = (_inst(nl, {"A": "a", "Y": "y", "VDD": "nvdd", "VSS": "0"})
            + f"Va a 0 {pwl_clock([hold], tr, vdd)}\n")
    d = run_spice(body, folder, 2 * hold, 20e-9, ["v(a)", "v(y)", "i(vvdd)"],
                  kind="leakage", corner=nl.corner)
    t, ivdd = d["time"], d["i(vvdd)"]
    y0, y1 = ("Y", "!Y") if invert else ("!Y", "Y")
    return {f"!A&{y0}": leak_floor(t, ivdd, vdd, 0.0, hold - tr),
            f"A&{y1}": leak_floor(t, ivdd, vdd, hold + tr, 2 * hold)}


def sim_tie_leakage(nl: Netlist, folder: Path) -> dict:
    """A tie cell has one state: the floor of its supply power over a 2 us hold, and its
    output's level at the end (checked against the cell's level by the caller)."""
    vdd = nl.corner.vdd
    out = nl.ports[0]
    body = _inst(nl, {out: "o", "VDD": "nvdd", "VSS": "0"})
    d = run_spice(body, folder, LEAK_HOLD, 20e-9, ["v(o)", "i(vvdd)"], kind="leakage",
                  corner=nl.corner)
    t, ivdd = d["time"], d["i(vvdd)"]
    return {"": leak_floor(t, ivdd, vdd, 0.0, LEAK_HOLD), "level": d["v(o)"][-1] / vdd}


# -------------------------------------------------------------- divider ---

DIV_EDGES = 6
# a resettable divider starts in reset (a known state, no operating point half-way up the
# latches), released at RESET_START before the first CK ramp begins (at 0.3 ns): three
# rising edges then give a Q fall and a Q rise after a full CK cycle each (static: no
# droop to settle), at half the time of six
DIV_EDGES_RESET = 3
RESET_START = 0.1e-9


def _div_hold(tr, load_pf):
    """s between CK edges: long enough for Q to settle before the energy window closes
    (checked in sim_div_point; at ss Q's rise into 0.18 pF takes over 2 ns)."""
    return 0.5e-9 + 2 * tr + 25e-9 * load_pf


def _q_levels(t, q, samples):
    return [value_at(t, q, s) for s in samples]


def _toggles_ok(levels, vdd) -> bool:
    bits = []
    for v in levels:
        if v > 0.85 * vdd:
            bits.append(1)
        elif v < 0.15 * vdd:
            bits.append(0)
        else:
            return False
    return all(bits[k] != bits[k + 1] for k in range(len(bits) - 1))


def sim_div_point(nl: Netlist, slew_ns: float, load_pf: float, folder: Path) -> dict:
    vdd = nl.corner.vdd
    tr = slew_ns * 1e-9 / (SLEW_HI - SLEW_LO)
    c = load_pf * 1e-12
    h = _div_hold(tr, load_pf)
    t0 = 0.3e-9 + tr / 2
    reset = "RESET_B" in nl.ports
    n_edges = DIV_EDGES_RESET if reset else DIV_EDGES
    toggles = [t0 + k * h for k in range(2 * n_edges)]        # rise, fall, rise, ...
    tstop = toggles[-1] + h
    body = (_div_inst(nl, pwl_clock([RESET_START], 50e-12, vdd) if reset else "")
            + f"Vck ck 0 {pwl_clock(toggles, tr, vdd)}\n"
            + f"Cload q 0 {c:.6e}\n")
    maxstep = _maxstep(tr, load_pf)
    d = run_spice(body, folder, tstop, maxstep, ["v(ck)", "v(q)", "i(vvdd)", "i(vck)"],
                  corner=nl.corner)
    t, ck, q, ivdd, ick = d["time"], d["v(ck)"], d["v(q)"], d["i(vvdd)"], d["i(vck)"]
    rises = toggles[0::2]
    # Q sampled just before each rising edge from the second: must alternate
    samples = [r - tr / 2 - 1e-12 for r in rises[1:]] + [tstop]
    if not _toggles_ok(_q_levels(t, q, samples), vdd):
        raise CharError(f"{folder}: Q does not toggle once per CK rise at slew "
                        f"{slew_ns} ns, load {load_pf} pF")
    out = {}
    caps = {"rise_capacitance": [], "fall_capacitance": []}
    ck_fall = []
    for k in (n_edges - 2, n_edges - 1):
        r0 = rises[k] - tr / 2
        f0 = toggles[2 * k + 1] - tr / 2
        n0 = toggles[2 * k + 2] - tr / 2 if 2 * k + 2 < len(toggles) else tstop
        q_rises = value_at(t, q, r0) < vdd / 2
        if abs(value_at(t, q, f0) - (vdd if q_rises else 0.0)) > 0.01 * vdd:
            raise CharError(f"{folder}: Q not settled at {f0:.3e} s; lengthen the hold")
        tck, _ = edge(t, ck, r0, True, vdd)
        tq, tt = edge(t, q, r0, q_rises, vdd)
        e = -vdd * integral(t, ivdd, r0, f0)
        if q_rises:
            out.update(cell_rise=(tq - tck) * 1e9, rise_transition=tt * 1e9,
                       rise_power=(e - c * vdd * vdd) * 1e12)
        else:
            out.update(cell_fall=(tq - tck) * 1e9, fall_transition=tt * 1e9,
                       fall_power=e * 1e12)
        ck_fall.append(-vdd * integral(t, ivdd, f0, n0) * 1e12)
        caps["rise_capacitance"].append(-integral(t, ick, r0, f0) / vdd * 1e12)
        caps["fall_capacitance"].append(integral(t, ick, f0, n0) / vdd * 1e12)
    out["ck_fall_power"] = sum(ck_fall) / len(ck_fall)
    for k, v in caps.items():
        out[k] = sum(v) / len(v)
    return out


LEAK_BRISK = 0.2e-6       # s: the CK phases before each held state
LEAK_GROUPS = 13          # groups of 4 brisk phases and 1 held; the first group settles
LEAK_RESET_GROUPS = 7     # then, for a resettable divider, groups in reset; the first settles


def sim_div_leakage(nl: Netlist, folder: Path) -> dict:
    """Each (CK, Q) state held LEAK_HOLD after a brisk clock (phases of LEAK_BRISK): a
    TSPC state held 2 us droops (at ss 125 C a held CK&Q turns into a crowbar), and a
    state entered after such a hold inherits the droop; entered from a brisk cycle it
    does not.  The held phases run through the four states, three times after the first
    group; each state's figure is the median of its three.  A resettable divider then
    gets RESET_B low (in a brisk phase) for LEAK_RESET_GROUPS more groups: its two reset
    states (CK low and high, Q = 0), three times each after the first; its `when`
    strings name CK, RESET_B and Q."""
    vdd = nl.corner.vdd
    hold, tr = LEAK_HOLD, 50e-12
    reset = "RESET_B" in nl.ports
    groups = LEAK_GROUPS + (LEAK_RESET_GROUPS if reset else 0)
    ends, x = [], 0.0
    for k in range(5 * groups):
        x += hold if k % 5 == 4 else LEAK_BRISK
        ends.append(x)
    toggles = ends[:-1]
    # RESET_B falls half-way through the first reset group's first (brisk) phase
    rb = pwl_clock([ends[5 * LEAK_GROUPS] - LEAK_BRISK / 2], tr, vdd, start_high=True) \
        if reset else ""
    # CK through an extracted cideq_inv_1 on its own supply: a held TSPC state's
    # current depends on the level its floating node was left at by the CK edge
    # (charge sharing, feedthrough), so the edge is a library cell's, not a ramp
    drv = prepare_netlist(CELLS["cideq_inv_1"], nl.source, Path(folder) / "driver", nl.corner)
    body = (_div_inst(nl, rb)
            + f".include '{drv.path}'\n"
            + f"Xdrv {' '.join({'A': 'cki', 'Y': 'ck', 'VDD': 'ndrv', 'VSS': '0'}[p] for p in drv.ports)} "
            + f"{drv.subckt}\nVdrv ndrv 0 {vdd}\n"
            + f"Vck cki 0 {pwl_clock(toggles, tr, vdd, start_high=True)}\n")
    d = run_spice(body, folder, ends[-1], 20e-9, ["v(ck)", "v(q)", "i(vvdd)"],
                  kind="leakage", corner=nl.corner)
    t, ck, q, ivdd = d["time"], d["v(ck)"], d["v(q)"], d["i(vvdd)"]
    res: dict[str, list] = {}
    for g in [g for g in range(1, groups) if g != LEAK_GROUPS]:
        a, b = ends[5 * g + 3] + tr, ends[5 * g + 4] - tr      # the held phase of group g
        rb = "" if not reset else ("&RESET_B" if g < LEAK_GROUPS else "&!RESET_B")
        when = ("CK" if value_at(t, ck, b) > vdd / 2 else "!CK") + rb + \
               ("&Q" if value_at(t, q, b) > vdd / 2 else "&!Q")
        res.setdefault(when, []).append(leak_floor(t, ivdd, vdd, a, b))
    # the median of the three: a floor is a minimum, and one glitched time step in a
    # hold can pull it down (seen: 49.7 pW in one hold of three that read 187.7)
    return {w: sorted(v)[len(v) // 2] for w, v in sorted(res.items())}


# ========================================================== clock limits ===
# Limits a timing tool enforces (docs/liberty.md):
#  min_period      = PERIOD_MARGIN / fmax, fmax of the divider bench (docs/bench.md) at the
#    on CK           corner's supply and temperature, read from reports/temp_sweep.csv;
#  min_pulse_width = PERIOD_MARGIN x half the shortest period of a 50 % duty CK with edges
#    (high = low)    of that slew at which the cell divides, at each table slew: both phases
#                    narrow, so it also says how a slow edge eats the period (one narrow
#                    pulse in a slow train is a weaker test);
#  max_transition  = (slowest CK 20-80 % slew at which the cell divides at SLOW_PERIOD,
#    on CK           where the edge itself, not the period, stops it) / SLEW_MARGIN;
#  max_capacitance = the load at which the output's 20-80 % transition, with an input slew
#    on outputs      equal to it, reaches the output-slew limit: the CK slew at which a
#                    divider's min_pulse_width reaches its min_period, i.e. the slowest edge
#                    with which it still divides at twice its min_period, the rate at which a
#                    divider's Q clocks the next stage (smallest over the library's dividers).
PERIOD_MARGIN = 1.10
SLEW_MARGIN = 1.25
SLOW_PERIOD = 10e-9        # s (100 MHz)
LIMIT_LOAD = 0.012         # pF on Q in the slew searches: FO4 of cideq_inv_1 (4 x 3 fF)
LIMIT_SETTLE, LIMIT_CYCLES = 4, 16    # CK cycles before judging, cycles judged
LIMIT_STEPS = 8            # bisection steps of a slew or period search


def bench_fmax(cell: CellDef, corner: Corner, source: str = "extracted",
               report: Path = REPORT) -> float:
    """fmax (GHz) of `cell` (or its kit stand-in) in the divider bench's report."""
    import csv
    name = cell.name if source == "extracted" else cell.stand_in
    if not Path(report).is_file():
        raise CharError(f"no divider report {report}: run make temp-sweep first")
    with open(report, newline="") as f:
        for row in csv.DictReader(f):
            if (row["cell"] == name and row["corner"] == corner.key
                    and float(row["temp_C"]) == corner.temp and row["fmax_GHz"]):
                return float(row["fmax_GHz"])
    raise CharError(f"{report}: no fmax for {name} at {corner.key} {fmt(corner.temp)} C")


def mpw_figure(period_ns: float) -> float:
    """The CK min_pulse_width written for a shortest dividing period (ns)."""
    return round(PERIOD_MARGIN * period_ns / 2, 4)


def max_transition_figure(slew_ns: float) -> float:
    """The CK max_transition written for a slowest dividing slew (ns)."""
    return round(slew_ns / SLEW_MARGIN, 4)


def min_period(cell: CellDef, corner: Corner, source: str = "extracted") -> float:
    """ns, rounded to 0.1 ps."""
    return round(PERIOD_MARGIN / bench_fmax(cell, corner, source), 4)


def divides(nl: Netlist, period: float, slew_ns: float, folder: Path,
            load_pf: float = LIMIT_LOAD) -> bool:
    """A 50 % duty CK of `period` (s) with linear edges of 20-80 % slew `slew_ns`:
    Q toggles once per CK rise (full swing 15/85 % before every rise) for
    LIMIT_CYCLES cycles after LIMIT_SETTLE.  An edge longer than half the period
    is no clock: False."""
    vdd = nl.corner.vdd
    tr = slew_ns * 1e-9 / (SLEW_HI - SLEW_LO)
    if tr >= period / 2:
        return False
    n = LIMIT_SETTLE + LIMIT_CYCLES
    t0 = 0.3e-9 + tr / 2
    toggles = [t0 + k * period / 2 for k in range(2 * n + 1)]
    tstop = toggles[-1] + period / 4
    body = (_div_inst(nl)
            + f"Vck ck 0 {pwl_clock(toggles, tr, vdd)}\n"
            + f"Cload q 0 {load_pf * 1e-12:.6e}\n")
    d = run_spice(body, folder, tstop, max(0.5e-12, min(tr / 10, period / 100)),
                  ["v(ck)", "v(q)"], corner=nl.corner)
    t, q = d["time"], d["v(q)"]
    rises = toggles[0::2]
    samples = [r - tr / 2 - 1e-12 for r in rises[LIMIT_SETTLE:]]
    return _toggles_ok(_q_levels(t, q, samples), vdd)


def search_min_period(nl: Netlist, slew_ns: float, folder: Path,
                      steps: int = LIMIT_STEPS) -> float:
    """Shortest period (ns) of a 50 % duty CK with `slew_ns` edges at which the cell
    divides: geometric bisection from the geometric limit (edges of half the
    period) up to 4 x (that + 0.3 ns), which must divide; the passing end."""
    lo, hi = period_bounds(slew_ns)
    if not divides(nl, hi, slew_ns, folder / "hi"):
        raise CharError(f"{folder}: does not divide at {hi * 1e9:.4g} ns with a {slew_ns} ns "
                        f"CK slew")
    return geometric_bisect(lambda x, f: divides(nl, x, slew_ns, f), lo, hi, steps, folder) * 1e9


def period_bounds(slew_ns: float) -> tuple[float, float]:
    """s: (lo, hi) of search_min_period at CK slew `slew_ns`."""
    tr = slew_ns * 1e-9 / (SLEW_HI - SLEW_LO)
    lo = max(2 * tr * 1.001, 50e-12)
    return lo, 4 * (lo + 0.3e-9)


def geometric_bisect(passes, lo: float, hi: float, steps: int, folder: Path) -> float:
    """`steps` geometric bisection steps between lo (fails) and hi (passes); passes(x,
    folder / "b<k>") says whether x passes.  The passing end."""
    for k in range(steps):
        mid = (lo * hi) ** 0.5
        if passes(mid, folder / f"b{k}"):
            hi = mid
        else:
            lo = mid
    return hi


def search_max_slew(nl: Netlist, period: float, folder: Path,
                    steps: int = LIMIT_STEPS) -> float:
    """Slowest CK slew (ns) at which the cell divides at `period` (s): bisection
    between the table's first slew (must divide) and the geometric limit (an
    edge of half the period) or 4 ns."""
    lo, hi = slew_bounds(period)
    if not divides(nl, period, lo, folder / "lo"):
        raise CharError(f"{folder}: does not divide at {period * 1e9:.4g} ns with a "
                        f"{lo} ns CK slew")
    if divides(nl, period, hi, folder / "hi"):
        return hi
    for k in range(steps):
        mid = (lo + hi) / 2
        if divides(nl, period, mid, folder / f"b{k}"):
            lo = mid
        else:
            hi = mid
    return lo


def slew_bounds(period: float) -> tuple[float, float]:
    """ns: (lo, hi) of search_max_slew at `period` (s)."""
    return CK_SLEWS[0], min(0.999 * (SLEW_HI - SLEW_LO) * period / 2 * 1e9, 4.0)


def interp(xs, ys, x) -> float:
    """Piecewise-linear y(x) on ascending xs, clamped to the ends."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    k = bisect.bisect_right(xs, x)
    return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - xs[k - 1]) / (xs[k] - xs[k - 1])


def load_for_slew(cell: CellDef, points: dict, limit_ns: float) -> float:
    """pF: the load at which max(rise, fall) output transition, at an input slew of
    `limit_ns`, reaches `limit_ns` (the table's first/last load when outside it)."""
    n1 = len(cell.slews)
    trans = []
    for j in range(len(cell.loads)):
        col = [max(points[(i, j)]["rise_transition"], points[(i, j)]["fall_transition"])
               for i in range(n1)]
        trans.append(interp(list(cell.slews), col, limit_ns))
    if trans[0] >= limit_ns:
        return cell.loads[0]
    for j in range(1, len(trans)):
        if trans[j] >= limit_ns:
            a, b = trans[j - 1], trans[j]
            x = cell.loads[j - 1] + (cell.loads[j] - cell.loads[j - 1]) * (limit_ns - a) / (b - a)
            return round(x, 6)
    return cell.loads[-1]


# ================================================================= reset ===
# A resettable divider (CellDef.reset: cideq_msr_div2's RESET_B, active low, Q = 0 while
# low).  Every reset bench starts in reset (RESET_B low at the operating point: Q = 0,
# a known state), CK and RESET_B are linear ramps (0-100 % = slew / 0.6), Q is loaded.
#  clear arc        RESET_B fall -> Q fall (cell_fall, fall_transition) over RESET_B slew x
#                   Q load, with CK low: the slave's keeper, not its input gate, pulls Q's
#                   node then, the slower of the two phases (tt mid point 0.48 / 0.31 ns);
#                   RESET_B's pin capacitance from the same runs (charge / VDD, mid point);
#  recovery_rising  the latest release before a rising CK edge at which that edge still
#                   toggles Q: Q reaches 90 % of VDD within PUSHOUT x the CK->Q time (CK
#                   50 % to Q 90 %) of a release long before the edge;
#  removal_rising   the earliest release after a rising CK edge at which Q stays below 10 %
#                   of VDD through that edge and the release;
#                   both by one bisection on the release time (search_release: each
#                   bracket narrowed RESET_STEPS times), the passing ends + reset_margin (10 ps + 3 % of the two slews: a real edge
#                   moved the boundary by up to 2 % of a 1.3 ns RESET_B slew), over
#                   RESET_B slew x CK slew (RESET_AXIS, CK_AXIS), Q loaded by LIMIT_LOAD;
#  min_pulse_width  the shortest RESET_B low pulse (50 % to 50 %) after which Q has
#    (fall)         fallen below 10 % of VDD and stays there, with CK low (the longer
#                   phase: tt 0.19 against 0.10 ns), PERIOD_MARGIN x the bisection's
#                   passing end, at each RESET_B table slew.
RESET_SLEWS = INV_SLEWS            # RESET_B: the clear arc's and the pulse width's index_1
RESET_AXIS = (0.0186, 0.3294, 1.263)   # RESET_B slews of recovery / removal (index_1)
CK_AXIS = (0.0186, 0.174, 0.6408)      # CK slews of recovery / removal (index_2)
RESET_STEPS = 9                    # bisection steps of a recovery, removal or width search
PUSHOUT = 1.10                     # a toggle at most 10 % later than with an early release
RESET_MARGIN = 0.01                # ns added to recovery and removal (either may be < 0),
RESET_MARGIN_SLEW = 0.03           # and this x (RESET_B slew + CK slew) on top (reset_margin)
RESET_MAXSTEP = 5e-12             # s: release and pulse runs (searches equal to 0.01 ps at 1.55 ps)
RESET_OBSERVE = 1e-9               # s Q is watched after the later of CK edge and release


def reset_margin(rb_slew: float, ck_slew: float) -> float:
    """ns added to a recovery or removal boundary found with ramps of these slews (ns)."""
    return RESET_MARGIN + RESET_MARGIN_SLEW * (rb_slew + ck_slew)


def reset_constraint_figure(boundary_ns: float, rb_slew: float, ck_slew: float) -> float:
    """The recovery or removal written for a boundary (ns) found with these slews."""
    return round(boundary_ns + reset_margin(rb_slew, ck_slew), 4)


def reset_mpw_figure(width_ns: float) -> float:
    """RESET_B's low min_pulse_width written for a shortest clearing pulse (ns)."""
    return round(PERIOD_MARGIN * width_ns, 4)


def _reset_ramps(slew_ns: float) -> float:
    return slew_ns * 1e-9 / (SLEW_HI - SLEW_LO)


def sim_clear_point(nl: Netlist, slew_ns: float, load_pf: float, folder: Path) -> dict:
    """RESET_B low at the start (Q = 0), released; one CK pulse toggles Q to 1; with CK
    low again RESET_B falls (the clear: Q falls) and rises (released, Q stays 0).  CK edges
    of the table's first CK slew.  ns, pF."""
    vdd = nl.corner.vdd
    tr, trc = _reset_ramps(slew_ns), _reset_ramps(CK_SLEWS[0])
    c = load_pf * 1e-12
    h = 0.5e-9 + 2 * tr + 25e-9 * load_pf
    t_rel = 0.1e-9 + tr / 2                       # RESET_B released (50 %)
    t_ck = t_rel + tr / 2 + 0.3e-9                # CK rises: Q to 1
    t_ckf = t_ck + 0.5e-9 + 25e-9 * load_pf       # CK falls
    t_as = t_ckf + trc / 2 + 0.2e-9 + tr / 2      # RESET_B falls: the clear
    t_up = t_as + h                               # RESET_B rises again
    tstop = t_up + h
    body = (_div_inst(nl, pwl_clock([t_rel, t_as, t_up], tr, vdd))
            + f"Vck ck 0 {pwl_clock([t_ck, t_ckf], trc, vdd)}\n"
            + f"Cload q 0 {c:.6e}\n")
    d = run_spice(body, folder, tstop, _maxstep(tr, load_pf), ["v(rb)", "v(q)", "i(vrb)"],
                  corner=nl.corner)
    t, rb, q, irb = d["time"], d["v(rb)"], d["v(q)"], d["i(vrb)"]
    a0, a1 = t_as - tr / 2, t_up - tr / 2         # ramp starts of the assertion and release
    if value_at(t, q, a0) < 0.99 * vdd:
        raise CharError(f"{folder}: Q not at VDD before the clear ({value_at(t, q, a0):.3f} V)")
    for when in (a1, tstop):
        if value_at(t, q, when) > 0.01 * vdd:
            raise CharError(f"{folder}: Q not cleared at {when:.3e} s; lengthen the hold")
    trb, _ = edge(t, rb, a0, False, vdd)
    tq, tt = edge(t, q, a0, False, vdd)
    return {"cell_fall": (tq - trb) * 1e9, "fall_transition": tt * 1e9,
            "fall_capacitance": integral(t, irb, a0, a1) / vdd * 1e12,
            "rise_capacitance": -integral(t, irb, a1, tstop) / vdd * 1e12}


@dataclass
class Release:
    """One run of a release near a rising CK edge: Q's CK->Q time to 90 % of VDD (s, None
    if it does not get there) and its highest level (V) from the CK edge on."""
    t90: float | None
    qmax: float


def _release_span(rb_slew: float, ck_slew: float) -> float:
    """s: the release offsets searched, +-(this) around the CK edge (both ends are run and
    checked: a boundary outside stops the characterization).  A release this far ahead
    ends its ramp 0.15 ns before CK's begins: the reference toggle of search_recovery."""
    return 0.15e-9 + (_reset_ramps(rb_slew) + _reset_ramps(ck_slew)) / 2


def release_run(nl: Netlist, before: float, rb_slew: float, ck_slew: float,
                folder: Path) -> Release:
    """RESET_B low from the start, released (50 %) `before` s ahead of CK's rising edge
    (50 %; negative: after it); CK high to the end, Q loaded by LIMIT_LOAD."""
    vdd = nl.corner.vdd
    trr, trc = _reset_ramps(rb_slew), _reset_ramps(ck_slew)
    span = _release_span(rb_slew, ck_slew)
    t_ck = 0.1e-9 + trr / 2 + span + trc / 2
    t_rb = t_ck - before
    tstop = max(t_ck + trc / 2, t_rb + trr / 2) + RESET_OBSERVE
    body = (_div_inst(nl, pwl_clock([t_rb], trr, vdd))
            + f"Vck ck 0 {pwl_clock([t_ck], trc, vdd)}\n"
            + f"Cload q 0 {LIMIT_LOAD * 1e-12:.6e}\n")
    d = run_spice(body, folder, tstop, RESET_MAXSTEP, ["v(q)"], corner=nl.corner)
    return release_of(d["time"], d["v(q)"], t_ck, trc, vdd)


def release_of(t, q, t_ck, trc, vdd) -> Release:
    """The Release of a waveform Q(t) around a CK rising edge at t_ck (50 %, ramp trc): the
    CK->Q time to 90 % of VDD, and Q's HIGHEST level from the start of the edge on (a Q that
    rises anywhere after the edge is not held, whether before or after a low stretch)."""
    k = bisect.bisect_left(t, t_ck - trc / 2)
    try:
        t90 = cross(t, q, 0.9 * vdd, t_ck - trc / 2, True) - t_ck
    except CharError:
        t90 = None
    return Release(t90, max(q[k:]) if k < len(q) else q[-1])


def release_judged(r: Release, deadline: float, vdd: float) -> tuple[bool, bool]:
    """(held, toggles) of one release run: Q stays below 10 % of VDD; Q reaches 90 % of VDD
    by `deadline` (s after the CK edge: PUSHOUT x the reference's CK->Q time)."""
    return r.qmax < 0.1 * vdd, r.t90 is not None and r.t90 <= deadline


def search_release(nl: Netlist, rb_slew: float, ck_slew: float, folder: Path,
                   steps: int = RESET_STEPS) -> tuple[float, float]:
    """ns: (recovery, removal) boundaries of a release near a rising CK edge.

    recovery: the latest release ahead of the edge at which the edge still toggles Q (Q
    at 90 % of VDD within PUSHOUT x the CK->Q time of a release `span` ahead); removal:
    the earliest release after it at which Q stays below 10 % of VDD (through the edge
    and the release).  A release that holds Q at 0 does not toggle it, so the holding
    offsets (ahead of the edge: x <= -removal) lie below the toggling ones (x >=
    recovery), with a zone between where Q moves late or not fully.  One bisection for
    both: each run, at the middle of the wider of the two brackets, narrows every bracket
    its outcome bears on, until each has been narrowed to 2 span / 2**steps (at most
    2 x steps runs, as two separate bisections would take; fewer where the brackets
    overlap); both ends of [-span, span] are run and checked first."""
    vdd = nl.corner.vdd
    span = _release_span(rb_slew, ck_slew)
    early = release_run(nl, span, rb_slew, ck_slew, folder / "early")      # the reference
    if early.t90 is None:
        raise CharError(f"{folder}: a release {span * 1e9:.3g} ns ahead of CK does not toggle Q")
    deadline = PUSHOUT * early.t90
    late = release_run(nl, -span, rb_slew, ck_slew, folder / "late")
    if late.qmax >= 0.1 * vdd:
        raise CharError(f"{folder}: a release {span * 1e9:.3g} ns after CK does not hold Q at 0")
    hold = [-span, span]            # [holds, does not hold], offsets ahead of the edge
    tog = [-span, span]             # [does not toggle, toggles]
    width = 2 * span / 2 ** steps
    for k in range(2 * steps):
        wh, wt = hold[1] - hold[0], tog[1] - tog[0]
        if max(wh, wt) <= width * (1 + 1e-9):
            break
        x = sum(hold) / 2 if wh >= wt else sum(tog) / 2
        held, toggles = release_judged(release_run(nl, x, rb_slew, ck_slew, folder / f"b{k}"),
                                       deadline, vdd)
        if held:
            hold[0] = max(hold[0], x)
        else:
            hold[1] = min(hold[1], x)
        if toggles:
            tog[1] = min(tog[1], x)
        else:
            tog[0] = max(tog[0], x)
    return tog[1] * 1e9, -hold[0] * 1e9


def search_recovery(nl: Netlist, rb_slew: float, ck_slew: float, folder: Path) -> float:
    """ns: recovery (search_release)."""
    return search_release(nl, rb_slew, ck_slew, folder)[0]


def search_removal(nl: Netlist, rb_slew: float, ck_slew: float, folder: Path) -> float:
    """ns: removal (search_release)."""
    return search_release(nl, rb_slew, ck_slew, folder)[1]


def pulse_clears(nl: Netlist, width: float, slew_ns: float, folder: Path) -> bool:
    """RESET_B low at the start, released; one CK pulse toggles Q to 1; with CK low, a
    RESET_B low pulse of `width` s (50 % to 50 %; ramps that meet make a runt).  True when
    Q falls below 10 % of VDD and stays there to RESET_OBSERVE after the pulse."""
    vdd = nl.corner.vdd
    tr, trc = _reset_ramps(slew_ns), _reset_ramps(CK_SLEWS[0])
    t_rel = 0.1e-9 + tr / 2
    t_ck = t_rel + tr / 2 + 0.3e-9
    t_ckf = t_ck + 0.5e-9
    t_as = t_ckf + trc / 2 + 0.2e-9 + tr / 2
    t_up = t_as + width
    tstop = t_up + tr / 2 + RESET_OBSERVE
    body = (_div_inst(nl, pwl_clock([t_rel, t_as, t_up], tr, vdd))
            + f"Vck ck 0 {pwl_clock([t_ck, t_ckf], trc, vdd)}\n"
            + f"Cload q 0 {LIMIT_LOAD * 1e-12:.6e}\n")
    d = run_spice(body, folder, tstop, RESET_MAXSTEP, ["v(q)"], corner=nl.corner)
    t, q = d["time"], d["v(q)"]
    if value_at(t, q, t_as - tr / 2) < 0.9 * vdd:
        raise CharError(f"{folder}: Q not at VDD before the RESET_B pulse")
    return stays_low(t, q, t_as - tr / 2, vdd)


def stays_low(t, q, t_from, vdd) -> bool:
    """Q falls below 10 % of VDD after t_from and its HIGHEST level after that crossing, to
    the end of the run, stays below it (a bounce anywhere after the fall is no clear)."""
    try:
        low = cross(t, q, 0.1 * vdd, t_from, False)
    except CharError:
        return False
    k = bisect.bisect_left(t, low)
    return max(q[k + 1:], default=q[-1]) < 0.1 * vdd


def reset_pulse_bounds(slew_ns: float) -> tuple[float, float]:
    """s: (lo, hi) of search_reset_pulse at RESET_B slew `slew_ns`."""
    return 5e-12, 1e-9 + 2 * _reset_ramps(slew_ns)


def search_reset_pulse(nl: Netlist, slew_ns: float, folder: Path,
                       steps: int = RESET_STEPS) -> float:
    """ns: the shortest clearing RESET_B low pulse at `slew_ns`, geometric bisection
    between 5 ps (must not clear) and 1 ns + two ramps (must clear); the passing end."""
    lo, hi = reset_pulse_bounds(slew_ns)
    if not pulse_clears(nl, hi, slew_ns, folder / "hi"):
        raise CharError(f"{folder}: a {hi * 1e9:.3g} ns RESET_B pulse does not clear Q")
    if pulse_clears(nl, lo, slew_ns, folder / "lo"):
        raise CharError(f"{folder}: a {lo * 1e9:.3g} ns RESET_B pulse clears Q")
    return geometric_bisect(lambda x, f: pulse_clears(nl, x, slew_ns, f), lo, hi, steps,
                            folder) * 1e9


# ============================================================= confirmation =
# The regeneration test confirms each *searched* figure of a committed library by a bracket
# instead of running its search again (characterize(..., confirm=Confirm(committed))).
# Every search above is a bisection of a judge over a fixed grid: 2**steps equal steps,
# geometric or linear, between its two ends; assuming, as a bisection does, that the judge
# is monotone over the grid, it returns the grid point at the judge's boundary: the first
# passing point (a period, a RESET_B pulse, a recovery: they pass above the boundary) or the
# last (a CK slew, a removal: they pass below it).  Let [a, b] be the grid points whose
# written figure is within the regeneration tolerance (check.within, TOL_TIME: 1 % or
# 0.5 ps) of the committed figure.  Then "the search returns a point of [a, b]" is, under
# the same assumption, two runs of the search's own judge: a first-passing search's judge
# passes at b and fails at a - 1 (a last-passing one passes at a and fails at b + 1).  A side
# needs no run when the search cannot return a point beyond it, unless the search checks
# that end itself (RESET_B's 5 ps pulse must not clear, a release `span` after CK must hold
# Q): then that end is run, as the search runs it.  The bracket thus asks exactly what the
# full search would give at the grid's resolution, no more and no less: on every grid
# point, with a scripted monotone judge, the search returns a point of [a, b] exactly when
# the bracket holds (tests/test_liberty_format.py).  A bracket that does not hold has
# either a committed figure out of tolerance or met a judge that is not monotone there
# (seen at tt: cideq_tspc_div2_2 divides at 10 ns with 1.775 and 1.799 ns CK slews, not with
# 1.787 ns; its search, whose path runs 1.787 ns, returned 1.775): then the search itself
# runs and its figure decides, as a full regeneration would.


@dataclass(frozen=True)
class Grid:
    """The points a bisection of `steps` steps between lo and hi can reach."""
    lo: float
    hi: float
    steps: int
    geometric: bool

    @property
    def n(self) -> int:
        return 2 ** self.steps

    def point(self, k: int) -> float:
        """Grid point k (0: lo, n: hi) as the bisection computes it: the middle,
        (a * b) ** 0.5 or (a + b) / 2, of the dyadic bracket it halves."""
        if not 0 <= k <= self.n:
            raise ValueError(f"grid point {k} outside 0..{self.n}")
        return _grid_points(self)[k]


@functools.lru_cache(maxsize=64)
def _grid_points(g: Grid) -> tuple:
    pts = [0.0] * (g.n + 1)
    pts[0], pts[g.n] = g.lo, g.hi
    todo = [(0, g.n)]
    while todo:
        ka, kb = todo.pop()
        if kb - ka < 2:
            continue
        a, b, km = pts[ka], pts[kb], (ka + kb) // 2
        pts[km] = (a * b) ** 0.5 if g.geometric else (a + b) / 2
        todo += [(ka, km), (km, kb)]
    return tuple(pts)


@dataclass
class Search:
    """A limit search as its bracket sees it.  run(k): the search's judge simulated at grid
    point k (judge() runs each point once); figure(k): the figure written when the search
    returns k; first: it returns the first passing point, else the last; it can return
    rmin..rmax; ends: {grid point: outcome} of the end checks it makes itself (a CharError
    when they fail); full(): the figure of the search itself, run in full (searched() runs
    it once)."""
    name: str
    grid: Grid
    run: object
    figure: object
    first: bool
    rmin: int
    rmax: int
    ends: dict
    full: object = None
    outcomes: dict = field(default_factory=dict)

    def searched(self) -> float:
        if "_searched" not in self.__dict__:
            self._searched = self.full()
        return self._searched

    def judge(self, k: int) -> bool:
        if k not in self.outcomes:
            self.outcomes[k] = bool(self.run(k))
        return self.outcomes[k]

    def band(self, committed: float, within) -> tuple[int, int] | None:
        """(a, b): the returnable points whose figure is within(committed, figure)."""
        if "_figures" not in self.__dict__:
            self._figures = [self.figure(k) for k in range(self.rmin, self.rmax + 1)]
        ks = [self.rmin + m for m, f in enumerate(self._figures) if within(committed, f)]
        if not ks:
            return None
        if ks[-1] - ks[0] + 1 != len(ks):
            raise CharError(f"{self.name}: the figures are not monotone over the grid")
        return ks[0], ks[-1]

    def needs(self, a: int, b: int) -> list[tuple[int, bool]]:
        """(grid point, outcome) the search returns a point of [a, b] on."""
        if self.first:
            k = a - 1
            return [(b, True)] + ([(k, False)] if k >= self.rmin or k in self.ends else [])
        k = b + 1
        return [(a, True)] + ([(k, False)] if k <= self.rmax or k in self.ends else [])

    def locate(self, a: int, b: int) -> int:
        """The point the full search returns, once a bracket showed it lies in [a, b]:
        bisection inside it with the (cached) judge."""
        lo, hi = (a - 1, b) if self.first else (a, b + 1)
        while hi - lo > 1:
            m = (lo + hi) // 2
            if self.judge(m) == self.first:
                hi = m
            else:
                lo = m
        return hi if self.first else lo


@dataclass
class Bracket:
    """One bracket: the committed figure, the band of grid figures within tolerance of it
    (None: no grid point is), the runs [(grid point, x, wanted, got)], whether they held;
    when they did not, the figure of the full search (searched) or its error, and ok: the
    runs held, or else the full search's figure is within tolerance of the committed one."""
    name: str
    committed: float
    band: tuple | None
    runs: list
    held: bool = False
    searched: float | None = None
    error: str = ""
    ok: bool = False

    def __str__(self):
        if self.band is None:
            return (f"{self.name}: committed {self.committed:g}: no figure of the search within "
                    f"tolerance -> FAILS")
        runs = ", ".join(f"k{k} x={x:.6g} {'passes' if g else 'fails'}"
                         f"{'' if g == w else ' (wanted ' + ('passes' if w else 'fails') + ')'}"
                         for k, x, w, g in self.runs)
        out = (f"{self.name}: committed {self.committed:g}, within tolerance "
               f"{self.band[0]:g}..{self.band[1]:g}: {runs} -> {'holds' if self.held else 'does not hold'}")
        if not self.held:
            out += (f"; the full search: {self.error}" if self.error else
                    f"; the full search gives {self.searched:g}" if self.searched is not None else "")
            out += f" -> {'ok' if self.ok else 'FAILS'}"
        return out


def bracket(search: Search, committed: float, within, fallback: bool = True) -> Bracket:
    """The bracket of `committed` on `search` (its runs stop at the first that fails it).
    When it does not hold and some grid figure is within tolerance, with `fallback` the
    search itself is run (once per Search) and decides, as a full regeneration would: a
    bracket that fails either has a committed figure out of tolerance or met a judge that
    is not monotone there, where only the search's own path gives its figure."""
    band = search.band(committed, within)
    if band is None:
        return Bracket(search.name, committed, None, [])
    runs = []
    for k, want in search.needs(*band):
        got = search.judge(k)
        runs.append((k, search.grid.point(k), want, got))
        if got != want:
            break
    held = all(w == g for _, _, w, g in runs)
    b = Bracket(search.name, committed, (search.figure(band[0]), search.figure(band[1])), runs,
                held=held, ok=held)
    if not held and fallback and search.full is not None:
        try:
            b.searched = search.searched()
        except CharError as e:
            b.error = str(e)
        else:
            b.ok = within(committed, b.searched)
    return b


def _at(folder: Path, k: int) -> Path:
    """A bracket run's folder: k<grid point> beside the search's own b<step> runs."""
    return folder / f"k{k}"


def period_search(nl: Netlist, slew_ns: float, folder: Path) -> Search:
    """search_min_period's grid, judge (divides) and figure (min_pulse_width)."""
    g = Grid(*period_bounds(slew_ns), LIMIT_STEPS, True)
    return Search(f"{nl.subckt} CK min_pulse_width at slew {fmt(slew_ns)}", g,
                  lambda k: divides(nl, g.point(k), slew_ns, _at(folder, k)),
                  lambda k: mpw_figure(g.point(k) * 1e9), True, 1, g.n, {g.n: True},
                  lambda: mpw_figure(search_min_period(nl, slew_ns, folder)))


def slew_search(nl: Netlist, period: float, folder: Path) -> Search:
    """search_max_slew's grid, judge (divides) and figure (CK max_transition)."""
    g = Grid(*slew_bounds(period), LIMIT_STEPS, False)
    return Search(f"{nl.subckt} CK max_transition", g,
                  lambda k: divides(nl, period, g.point(k), _at(folder, k)),
                  lambda k: max_transition_figure(g.point(k)), False, 0, g.n, {0: True},
                  lambda: max_transition_figure(search_max_slew(nl, period, folder)))


def reset_pulse_search(nl: Netlist, slew_ns: float, folder: Path) -> Search:
    """search_reset_pulse's grid, judge (pulse_clears) and figure (RESET_B min_pulse_width)."""
    g = Grid(*reset_pulse_bounds(slew_ns), RESET_STEPS, True)
    return Search(f"{nl.subckt} RESET_B min_pulse_width at slew {fmt(slew_ns)}", g,
                  lambda k: pulse_clears(nl, g.point(k), slew_ns, _at(folder, k)),
                  lambda k: reset_mpw_figure(g.point(k) * 1e9), True, 1, g.n,
                  {g.n: True, 0: False},
                  lambda: reset_mpw_figure(search_reset_pulse(nl, slew_ns, folder)))


def release_searches(nl: Netlist, rb_slew: float, ck_slew: float,
                     folder: Path) -> tuple[Search, Search]:
    """search_release's grid over the release offset, as two searches sharing its runs:
    recovery (first point at which the edge toggles Q by the deadline of the reference
    release `span` ahead, the grid's end, which is run first) and removal (last point at
    which Q is held)."""
    span = _release_span(rb_slew, ck_slew)
    g = Grid(-span, span, RESET_STEPS, False)
    vdd, runs, lock = nl.corner.vdd, {}, threading.Lock()     # the two share these runs

    def judged(k):
        with lock:
            for x in (g.n, k):
                if x not in runs:
                    name = {g.n: "early", 0: "late"}.get(x) or _at(folder, x).name
                    runs[x] = release_run(nl, g.point(x), rb_slew, ck_slew, folder / name)
        if runs[g.n].t90 is None:
            raise CharError(f"{folder}: a release {span * 1e9:.3g} ns ahead of CK does not "
                            f"toggle Q")
        return release_judged(runs[k], PUSHOUT * runs[g.n].t90, vdd)

    def full(m):
        with lock:
            if "both" not in runs:
                runs["both"] = search_release(nl, rb_slew, ck_slew, folder)
        return reset_constraint_figure(runs["both"][m], rb_slew, ck_slew)

    at = f"{nl.subckt} %s at RESET_B slew {fmt(rb_slew)}, CK slew {fmt(ck_slew)}"
    rec = Search(at % "recovery", g, lambda k: judged(k)[1],
                 lambda k: reset_constraint_figure(g.point(k) * 1e9, rb_slew, ck_slew),
                 True, 1, g.n, {g.n: True, 0: False}, lambda: full(0))
    rem = Search(at % "removal", g, lambda k: judged(k)[0],
                 lambda k: reset_constraint_figure(-g.point(k) * 1e9, rb_slew, ck_slew),
                 False, 0, g.n - 1, {0: True, g.n: False}, lambda: full(1))
    return rec, rem


def _preimage(figure, committed: float, raw: float) -> float:
    """`raw`, checked to be written as `committed` by `figure`."""
    if figure(raw) != committed:
        raise CharError(f"{figure.__name__}({raw!r}) = {figure(raw)!r}, not the committed "
                        f"{committed!r}")
    return raw


class Confirm:
    """Bracket confirmation of the searched figures of `committed`, a library at the corner
    characterize runs: characterize(..., confirm=Confirm(committed)) runs, in place of each
    search, the bracket of its committed figure and stores the committed figure as that
    search's result (so what derives from it, the output-slew limit and every
    max_capacitance, is computed from it as usual); every table, leakage and capacitance is
    simulated as usual.  A bracket that does not hold falls back to the search itself
    (bracket()); after the runs, characterize raises CharError naming every figure neither
    confirmed (and writes no file).  searches[key] keeps each Search with its runs and
    brackets[key] its Bracket; key = (cell, entry, index): entry max_transition (index 0),
    min_pulse_width and reset_min_pulse_width (slew index), recovery and removal ((i, j))."""

    def __init__(self, committed: Group):
        from .check import TOL_TIME, arc_table, within
        self.lib = committed
        self.within = lambda a, b: within(a, b, TOL_TIME)
        self._table = lambda cell, arc: table(arc_table(committed, cell, arc))[2]
        self.searches: dict = {}
        self.brackets: dict = {}

    @property
    def failed(self) -> list:
        return [b for b in self.brackets.values() if not b.ok]

    def _check(self, key, search: Search, committed: float):
        self.searches[key] = search
        self.brackets[key] = bracket(search, committed, self.within)

    def max_slew(self, cell: CellDef, nl: Netlist, folder: Path) -> float:
        """Result.max_slew: CK max_transition, confirmed (search_max_slew at SLOW_PERIOD)."""
        c = float(self.lib.one("cell", cell.name).one("pin", "CK").get("max_transition"))
        self._check((cell.name, "max_transition", 0), slew_search(nl, SLOW_PERIOD, folder), c)
        return _preimage(max_transition_figure, c, c * SLEW_MARGIN)

    def min_period(self, cell: CellDef, nl: Netlist, i: int, slew_ns: float,
                   folder: Path) -> float:
        """Result.pmin[i]: CK min_pulse_width at slew i, confirmed (search_min_period)."""
        c = self._table(cell.name, "CK->CK:min_pulse_width:rise_constraint")[0][i]
        self._check((cell.name, "min_pulse_width", i), period_search(nl, slew_ns, folder), c)
        return _preimage(mpw_figure, c, 2 * c / PERIOD_MARGIN)

    def release(self, cell: CellDef, nl: Netlist, i: int, j: int,
                folder: Path) -> tuple[float, float]:
        """(Result.recovery, Result.removal)[(i, j)], both confirmed (search_release)."""
        rs, cs = RESET_AXIS[i], CK_AXIS[j]
        out = []
        for entry, search in zip(("recovery", "removal"), release_searches(nl, rs, cs, folder)):
            c = self._table(cell.name, f"CK->{cell.reset}:{entry}_rising:rise_constraint")[i][j]
            self._check((cell.name, entry, (i, j)), search, c)
            out.append(_preimage(lambda x: reset_constraint_figure(x, rs, cs), c,
                                 c - reset_margin(rs, cs)))
        return out[0], out[1]

    def reset_pulse(self, cell: CellDef, nl: Netlist, i: int, slew_ns: float,
                    folder: Path) -> float:
        """Result.rpulse[i]: RESET_B min_pulse_width at slew i, confirmed (search_reset_pulse)."""
        rb = cell.reset
        c = self._table(cell.name, f"{rb}->{rb}:min_pulse_width:fall_constraint")[0][i]
        self._check((cell.name, "reset_min_pulse_width", i),
                    reset_pulse_search(nl, slew_ns, folder), c)
        return _preimage(reset_mpw_figure, c, c / PERIOD_MARGIN)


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
    pmin: dict = field(default_factory=dict)       # CK slew index -> shortest dividing period, ns
    min_period: float | None = None                # ns (CK of a divider)
    max_slew: float | None = None                  # slowest dividing CK slew at SLOW_PERIOD, ns
    max_capacitance: float | None = None           # pF (output), from the output-slew limit
    clear: dict = field(default_factory=dict)      # (RESET_B slew i, load j) -> clear figures
    recovery: dict = field(default_factory=dict)   # (RESET_AXIS i, CK_AXIS j) -> boundary, ns
    removal: dict = field(default_factory=dict)    # likewise
    rpulse: dict = field(default_factory=dict)     # RESET_SLEWS index -> shortest clearing pulse

    @property
    def reset_constraints(self) -> dict:
        """{"recovery_rising": rows, "removal_rising": rows}: the boundaries + reset_margin
        (ns, rounded to 0.1 ps), rows over RESET_AXIS, columns over CK_AXIS."""
        return {key: [[reset_constraint_figure(res[(i, j)], RESET_AXIS[i], CK_AXIS[j])
                       for j in range(len(CK_AXIS))] for i in range(len(RESET_AXIS))]
                for key, res in (("recovery_rising", self.recovery),
                                 ("removal_rising", self.removal))}

    @property
    def reset_mpw(self) -> list[float]:
        """RESET_B's low min_pulse_width (ns) at each RESET_SLEWS slew."""
        return [reset_mpw_figure(self.rpulse[i]) for i in sorted(self.rpulse)]

    @property
    def mpw(self) -> list[float]:
        """min_pulse_width (ns) at each CK table slew (high = low)."""
        return [mpw_figure(self.pmin[i]) for i in sorted(self.pmin)]

    @property
    def ck_max_transition(self) -> float | None:
        return max_transition_figure(self.max_slew) if self.max_slew is not None else None

    def output_slew_limit(self) -> float | None:
        """CK slew (ns) at which min_pulse_width reaches min_period (the table's last
        slew if it never does, its first if it always does)."""
        if not self.pmin or self.min_period is None:
            return None
        w, sl = self.mpw, list(self.cell.slews)
        if w[0] >= self.min_period:
            return sl[0]
        for k in range(1, len(w)):
            if w[k] >= self.min_period:
                return round(sl[k - 1] + (sl[k] - sl[k - 1]) * (self.min_period - w[k - 1])
                             / (w[k] - w[k - 1]), 4)
        return sl[-1]


def apply_output_limit(results: list[Result]) -> float | None:
    """Set every timed cell's max_capacitance from the output-slew limit (the smallest
    over the dividers); the limit in ns, None without dividers' limits."""
    lims = [r.output_slew_limit() for r in results]
    lims = [x for x in lims if x is not None]
    if not lims:
        return None
    limit = min(lims)
    for r in results:
        if r.cell.kind in ("comb", "div2") and r.points:
            r.max_capacitance = load_for_slew(r.cell, r.points, limit)
    return limit


def library(results: list[Result], source: str, extractors: dict,
            corner: Corner = TT, out_slew: float | None = None) -> Group:
    lib = Group("library", (corner.lib_name,))
    ex = "; ".join(f"{k}: {v}" for k, v in sorted(extractors.items()))
    lim = (f" output_slew_limit={fmt(out_slew)}ns period_margin={fmt(PERIOD_MARGIN)}"
           f" slew_margin={fmt(SLEW_MARGIN)}" if out_slew is not None else "")
    if any(r.recovery for r in results):
        lim += (f" reset_margin={fmt(RESET_MARGIN)}ns+{fmt(RESET_MARGIN_SLEW)}x(slews)"
                f" pushout={fmt(PUSHOUT)}")
    lib.set("comment", f'"cideq.liberty.char source={source} corner={corner.model}{lim} ({ex})"')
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
    lib.set("nom_temperature", corner.temp)
    lib.set("nom_voltage", corner.vdd)
    lib.set("slew_derate_from_library", 1)
    for k in ("fall", "rise"):
        lib.set(f"slew_lower_threshold_pct_{k}", int(SLEW_LO * 100))
        lib.set(f"slew_upper_threshold_pct_{k}", int(SLEW_HI * 100))
    oc = lib.add(Group("operating_conditions", (corner.lib_name,)))
    oc.set("process", 1).set("temperature", corner.temp).set("voltage", corner.vdd)
    lib.set("default_operating_conditions", corner.lib_name)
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
            m = lib.add(Group("lu_table_template", (f"mpw_{c.short}_5",)))
            m.set("variable_1", "constrained_pin_transition")
            m.cplx("index_1", num_list(c.slews))
        if c.kind == "div2" and c.reset and r.clear:
            t = lib.add(Group("lu_table_template", (f"clear_{c.short}_5x5",)))
            t.set("variable_1", "input_net_transition")
            t.set("variable_2", "total_output_net_capacitance")
            t.cplx("index_1", num_list(RESET_SLEWS)).cplx("index_2", num_list(c.loads))
        if c.kind == "div2" and c.reset and r.recovery:
            t = lib.add(Group("lu_table_template", (f"reset_{c.short}_3x3",)))
            t.set("variable_1", "constrained_pin_transition")
            t.set("variable_2", "related_pin_transition")
            t.cplx("index_1", num_list(RESET_AXIS)).cplx("index_2", num_list(CK_AXIS))
        if c.kind == "div2" and c.reset and r.rpulse:
            m = lib.add(Group("lu_table_template", (f"mpw_reset_{c.short}_5",)))
            m.set("variable_1", "constrained_pin_transition")
            m.cplx("index_1", num_list(RESET_SLEWS))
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
    o.set("min_capacitance", min(c.loads))
    o.set("max_capacitance", r.max_capacitance if r.max_capacitance is not None else max(c.loads))
    tg = o.add(Group("timing"))
    tg.set("related_pin", f'"{related}"').set("timing_sense", sense)
    tg.set("timing_type", kind)
    pg = Group("internal_power")
    pg.set("related_pin", f'"{related}"')
    _arc_tables(tg, pg, r)
    o.add(pg)
    return o


def _input_pin(g, c, mid, pin, clock=False, min_period=None, max_transition=None):
    """Input pin with its capacitances at the mid-table point."""
    i = g.add(Group("pin", (pin,)))
    if clock:
        i.set("clock", "true")
    if min_period is not None:
        i.set("min_period", min_period)
    i.set("direction", '"input"')
    i.set("max_transition", max_transition if max_transition is not None else max(c.slews))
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
    if c.kind == "tie":
        g.set("cell_footprint", f'"{c.short}"')
        g.set("cell_leakage_power", r.leakage[""])
        o = g.add(Group("pin", (c.pins[0],)))
        o.set("direction", '"output"').set("function", f'"{c.level}"')
        return g
    mid = r.points[(MID, MID)]
    if c.kind == "comb":
        g.set("cell_footprint", '"inv"' if c.invert else '"buf"')
        _leak(g, r.leakage)
        if c.invert:
            _output_arc(g, c, r, "Y", '"!(A)"', "A", "negative_unate", "combinational")
        else:
            _output_arc(g, c, r, "Y", '"(A)"', "A", "positive_unate", "combinational")
        _input_pin(g, c, mid, "A")
        return g
    # div2: a rising-edge flip-flop whose D is its own IQN (cleared while RESET_B is low)
    g.set("cell_footprint", '"msr_div2"' if c.reset else '"tspc_div2"')
    _leak(g, r.leakage)
    ff = g.add(Group("ff", ("IQ", "IQN")))
    ff.set("clocked_on", '"CK"').set("next_state", '"IQN"')
    if c.reset:
        ff.set("clear", f'"!{c.reset}"')
    q = _output_arc(g, c, r, "Q", '"IQ"', "CK", "non_unate", "rising_edge")
    if c.reset and r.clear:
        _clear_arc(q, c, r)
    ck = _input_pin(g, c, mid, "CK", clock=True, min_period=r.min_period,
                    max_transition=r.ck_max_transition)
    if r.pmin:
        m = ck.add(Group("timing"))
        m.set("related_pin", '"CK"').set("timing_type", "min_pulse_width")
        for key in ("rise_constraint", "fall_constraint"):
            m.add(_table(key, f"mpw_{c.short}_5", c.slews, None, r.mpw))
    ip = ck.add(Group("internal_power"))
    ip.add(_table("rise_power", f"passive_{c.short}_5", c.slews, None,
                  [0.0] * len(c.slews)))
    ip.add(_table("fall_power", f"passive_{c.short}_5", c.slews, None,
                  [r.points[(i, 0)]["ck_fall_power"] for i in range(len(c.slews))]))
    if c.reset and r.clear:
        _reset_pin(g, c, r)
    return g


def _clear_arc(q: Group, c: CellDef, r: Result):
    """Q's clear arc from RESET_B: Q falls as RESET_B falls (positive_unate)."""
    n1, n2 = len(RESET_SLEWS), len(c.loads)
    tg = q.add(Group("timing"))
    tg.set("related_pin", f'"{c.reset}"').set("timing_sense", "positive_unate")
    tg.set("timing_type", "clear")
    for key in ("cell_fall", "fall_transition"):
        tg.add(_table(key, f"clear_{c.short}_5x5", RESET_SLEWS, c.loads,
                      _grid(r.clear, key, n1, n2)))


def _reset_pin(g: Group, c: CellDef, r: Result):
    """RESET_B: capacitances at the clear table's middle point; recovery and removal
    against the rising CK edge; the low min_pulse_width."""
    i = _input_pin(g, c, r.clear[(MID, MID)], c.reset, max_transition=max(RESET_SLEWS))
    for key, rows in (r.reset_constraints.items() if r.recovery else ()):
        t = i.add(Group("timing"))
        t.set("related_pin", '"CK"').set("timing_type", key)
        t.add(_table("rise_constraint", f"reset_{c.short}_3x3", RESET_AXIS, CK_AXIS, rows))
    if r.rpulse:
        m = i.add(Group("timing"))
        m.set("related_pin", f'"{c.reset}"').set("timing_type", "min_pulse_width")
        m.add(_table("fall_constraint", f"mpw_reset_{c.short}_5", RESET_SLEWS, None,
                     r.reset_mpw))


# ============================================================ orchestration =

def point_dir(cell: str, i: int, j: int, run_root: Path = RUN_ROOT, tag: str = "") -> Path:
    return run_root / cell / f"{tag}s{i}_c{j}"


def _tie_checked(cell: CellDef, v: dict) -> dict:
    """The tie's leakage, after its output was found at its level (within 1 % of VDD)."""
    if abs(v["level"] - cell.level) > 0.01:
        raise CharError(f"{cell.name}: output at {v['level']:.3f} x VDD, not {cell.level}")
    return {"": v[""]}


def sim_point(cell: CellDef, nl: Netlist, slew: float, load: float, folder: Path) -> dict:
    if cell.kind == "comb":
        return sim_comb_point(nl, slew, load, folder, cell.invert)
    if cell.kind == "div2":
        return sim_div_point(nl, slew, load, folder)
    raise CharError(f"{cell.name}: no timing")


def _reset_jobs(c: CellDef, nl: Netlist, res: Result, run_root: Path, limits: bool,
                confirm: Confirm | None = None) -> list:
    """(callable, store) of a resettable divider's clear arc points and, with limits,
    its recovery, removal and RESET_B pulse-width searches (with `confirm`, their
    brackets)."""
    jobs = []
    for i, s in enumerate(RESET_SLEWS):
        for j, ld in enumerate(c.loads):
            folder = point_dir(c.name, i, j, run_root, tag="clear_")
            jobs.append((lambda s=s, ld=ld, folder=folder: sim_clear_point(nl, s, ld, folder),
                         lambda v, i=i, j=j: res.clear.__setitem__((i, j), v)))
    if not limits:
        return jobs
    for i, rs in enumerate(RESET_AXIS):
        for j, cs in enumerate(CK_AXIS):
            folder = run_root / c.name / f"release_r{i}_c{j}"
            jobs.append((lambda i=i, j=j, rs=rs, cs=cs, folder=folder:
                         search_release(nl, rs, cs, folder)
                         if confirm is None else confirm.release(c, nl, i, j, folder),
                         lambda v, i=i, j=j: (res.recovery.__setitem__((i, j), v[0]),
                                              res.removal.__setitem__((i, j), v[1]))))
    for i, rs in enumerate(RESET_SLEWS):
        folder = run_root / c.name / f"reset_pulse_s{i}"
        jobs.append((lambda rs=rs, i=i, folder=folder: search_reset_pulse(nl, rs, folder)
                     if confirm is None else confirm.reset_pulse(c, nl, i, rs, folder),
                     lambda v, i=i: res.rpulse.__setitem__(i, v)))
    return jobs


def characterize(out: Path | None = LIB_PATH, cells=None, source: str = "extracted",
                 workers: int = 2, run_root: Path | None = None,
                 log=print, corner: Corner = TT, limits: bool = True,
                 confirm: Confirm | None = None) -> Group:
    """Simulate every table point of `cells` (default: all) at `corner` and write `out`.
    run_root defaults to build/run/char/<corner>.

    With `confirm` (a Confirm of the committed library at `corner`), each limit search is
    replaced by the bracket of its committed figure (the search runs only where the bracket
    does not hold) and the committed figure is written in its place; CharError after the
    run, and no file, if a figure is not confirmed (see "confirmation" above)."""
    if workers < 1:
        raise CharError("workers must be >= 1")
    if confirm is not None and not limits:
        raise CharError("confirm needs the limits")
    names = list(cells) if cells else list(CELLS)
    defs = []
    for n in names:
        if n not in CELLS:
            raise CharError(f"unknown cell {n!r} (known: {', '.join(CELLS)})")
        defs.append(CELLS[n])
    t_start = time.time()
    run_root = Path(run_root if run_root is not None else RUN_ROOT / corner.key).resolve()
    results = {c.name: Result(c, area(c, source)) for c in defs}
    netlists, extractors = {}, {}
    for c in defs:
        if c.kind in ("comb", "div2", "tie"):
            nl = prepare_netlist(c, source, run_root, corner)
            netlists[c.name] = nl
            extractors[c.name] = nl.extractor

    # 1. the dividers' slow-edge limit: it is CK's max_transition and the last CK
    #    table slew (a table point past the slowest dividing edge cannot be measured)
    first = []
    for c in defs:
        if c.kind == "div2" and limits and c.name in netlists:
            res = results[c.name]
            res.min_period = min_period(c, corner, source)
            first.append((lambda c=c, nl=netlists[c.name], folder=run_root / c.name / "slow_edge":
                          search_max_slew(nl, SLOW_PERIOD, folder) if confirm is None
                          else confirm.max_slew(c, nl, folder),
                          lambda v, res=res: setattr(res, "max_slew", v)))

    # 2. every table point, leakage and the period / pulse-width searches; a divider's
    #    last CK slew (its table row and period search) waits for step 1, the rest runs
    #    beside it
    def slew_jobs(name, nl, rows):
        res = results[name]
        c = res.cell
        jobs = []
        for i in rows:
            for j, ld in enumerate(c.loads):
                jobs.append((lambda c=c, nl=nl, s=c.slews[i], ld=ld, i=i, j=j:
                             sim_point(c, nl, s, ld, point_dir(c.name, i, j, run_root)),
                             lambda v, res=res, i=i, j=j: res.points.__setitem__((i, j), v)))
        if c.kind == "div2" and limits:
            for i in rows:
                folder = run_root / c.name / f"period_s{i}"
                jobs.append((lambda c=c, nl=nl, i=i, sl=c.slews[i], folder=folder:
                             search_min_period(nl, sl, folder) if confirm is None
                             else confirm.min_period(c, nl, i, sl, folder),
                             lambda v, res=res, i=i: res.pmin.__setitem__(i, v)))
        return jobs

    jobs, later = [], []          # (callable, store)
    for name, nl in netlists.items():
        res = results[name]
        c = res.cell
        if c.kind == "tie":
            jobs.append((lambda nl=nl, c=c: sim_tie_leakage(nl, run_root / c.name / "leakage"),
                         lambda v, res=res, c=c: res.leakage.update(_tie_checked(c, v))))
            continue
        n = len(c.slews) - (1 if c.kind == "div2" and limits else 0)
        jobs += slew_jobs(name, nl, range(n))
        if n < len(c.slews):
            later.append((name, nl, range(n, len(c.slews))))
        if c.kind == "comb":
            jobs.append((lambda nl=nl, c=c: sim_comb_leakage(nl, run_root / c.name / "leakage",
                                                             c.invert),
                         lambda v, res=res: res.leakage.update(v)))
        else:
            jobs.append((lambda nl=nl, c=c: sim_div_leakage(nl, run_root / c.name / "leakage"),
                         lambda v, res=res: res.leakage.update(v)))
        if c.kind == "div2" and c.reset:
            jobs += _reset_jobs(c, nl, res, run_root, limits, confirm)
    log(f"characterizing {', '.join(names)} from {source} at {corner.model} {fmt(corner.vdd)} V "
        f"{fmt(corner.temp)} C")
    log(f"  {len(first)} slow-edge {'brackets' if confirm else 'searches'} beside "
        f"{len(jobs)} jobs, then {sum(len(r) for *_, r in later)} slews' jobs, {workers} workers")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        def submit(jobs):
            return [(pool.submit(f), store) for f, store in jobs]

        def collect(futs):
            for fut, store in futs:
                store(fut.result())
        try:
            futs1, futs2 = submit(first), submit(jobs)
            collect(futs1)
            for c in defs:
                res = results[c.name]
                if res.max_slew is not None:
                    top = res.ck_max_transition
                    if top <= c.slews[-2]:
                        raise CharError(f"{c.name}: CK max_transition {top} ns at {corner.key} "
                                        f"is below the table slew {c.slews[-2]} ns")
                    res.cell = replace(c, slews=tuple(c.slews[:-1]) + (top,))
            futs3 = submit([j for name, nl, rows in later for j in slew_jobs(name, nl, rows)])
            collect(futs2)
            collect(futs3)
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    ordered = [results[n] for n in names]
    out_slew = apply_output_limit(ordered)
    lib = library(ordered, source, extractors, corner, out_slew)
    if confirm is not None:
        bad, bs = confirm.failed, confirm.brackets.values()
        log(f"  {len(bs)} searched figures: {sum(b.held for b in bs)} confirmed by their "
            f"bracket, {sum(b.ok and not b.held for b in bs)} by their search, "
            f"{len(bad)} not confirmed")
        if bad:
            raise CharError(f"{len(bad)} committed limit(s) not confirmed:\n"
                            + "\n".join(map(str, bad)))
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
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--out", default="", help="default lib/<the corner's file>.lib")
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--source", default="extracted", choices=SOURCES)
    ap.add_argument("--cells", default="", help="comma-separated (default: all)")
    ap.add_argument("--no-limits", action="store_true",
                    help="skip min_period, min_pulse_width, max_transition, max_capacitance")
    ap.add_argument("--run-dir", default="", help="default build/run/char/<corner>")
    ap.add_argument("--confirm", default="", metavar="COMMITTED",
                    help="bracket each searched figure of this library instead of searching "
                         "(it is written as committed; exit 1 if a bracket fails)")
    a = ap.parse_args(argv)
    corner = CORNERS[a.corner]
    out = Path(a.out) if a.out else corner.path
    if not out.parent.is_dir():
        print(f"error: no folder {out.parent} for {out}", file=sys.stderr)
        return 2
    try:
        from .write import read
        confirm = Confirm(read(a.confirm)) if a.confirm else None
        characterize(out, [c for c in a.cells.split(",") if c] or None, a.source,
                     a.workers, Path(a.run_dir) if a.run_dir else None,
                     corner=corner, limits=not a.no_limits, confirm=confirm)
    except (CharError, kit.NoKit) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
