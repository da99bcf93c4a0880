"""Independent cross-check of the divider report (reports/temp_sweep.csv).

A separately written bench: it shares no code with cideq.sim.divbench (own deck
text, own stimulus, own measurement); from the project it uses only the kit paths
(cideq.kit), the Magic extraction (cideq.sim.extract), the Verilog model runner
(cideq.sim.model) and the drawing of the cells (cideq.draw).

Physically it is the bench of docs/bench.md: Magic-extracted DUT (cideq cells
from build/<short>.gds, the kit flip-flop from the kit's GDS, wired Q_N->D,
RESET_B high) and cideq_inv_1, pre_layout=0, a tapless cell's NWell tied to VDD
and its substrate to VSS; cornerMOSlv.lib at the corner; 20 ps (0-100 %) source
edges at every frequency, 50 % duty; a chain of stages of parallel inv_1 copies
between source and CK (sized below); four inv_1 inputs (FO4) on every DUT output
but a feedback (the kit flip-flop's Q_N drives its D and nothing else); separate supplies Vdut / Vclk / Vld; Gear
integration, maximum step T/100 (T/300 for the fmin runs, FINE), no initial state
forced.  Newton/LTE tolerance
reltol 1e-5 (RELTOL; as docs/bench.md): at 1e-3 the droop of a floating
node is under-resolved (tt/125 C fmin ~217 kHz; 1e-4: ~230 kHz; 1e-5 and 1e-6:
both 235-245 kHz), while fmax, tcq and E move by < 1 %.

Own stimulus: a PWL source written edge by edge that starts HIGH (falling edges
centred at (k+1/2) T, rising edges at (k+1) T: the definition's high start); for fmin also the same source
starting LOW (STARTS, see below), and for the "must fail" side of fmax/fmax50.
Own window: SETTLE = 10 input cycles, then WINDOW = 64 CK intervals (the
definition's 64: with 20, sporadic failures near fmin were missed), then one
more cycle.

Own measurement, ngspice `.meas` only (12 printed digits): every upward VDD/2
crossing of v(ck) at the DUT pin (WHEN ... RISE=k); from t = 0 on (not from the
window start: ngspice loses a crossing that falls on a FROM time, and Q can cross
there), every VDD/2 crossing of v(q) both ways, every 90 %-rising and 10 %-falling
crossing of v(q), v(q) at t = 0; INTEG of i(Vdut) and i(Vclk) over
WINDOW whole source cycles between mid-low points of the source.  Python only
orders these times:

* divides at 50 %: the Q level before each CK rising edge of the window equals
  the cell's Verilog model (a plain divide-by-2 for the kit flip-flop) at some
  phase 0..7, and no CK interval holds more VDD/2 crossings than level changes;
* divides (full swing): also, after each VDD/2 crossing in the window, a 90 %
  (rising) / 10 % (falling) crossing comes before the next VDD/2 crossing or
  the end of the run, and before the first one Q had been at the other level;
* tcq_rise / tcq_fall at 1 GHz: mean over the window of (Q VDD/2 crossing minus
  the last CK rising VDD/2 crossing before it), Q rising / Q falling;
* E_dut / E_clk at 4 GHz: -VDD * INTEG / WINDOW;
* C_CK and C_inv (tt, 27 C, 1.20 V, 1 GHz, the pin driven straight from the
  ideal PWL source, the cell's outputs loaded FO4): charge drawn from the
  source in the half period centred on each of four rising edges (two Q
  periods), mean / VDD.  Chain: m_n = max(1, ceil(C_CK / (4 C_inv))),
  m_(k-1) = ceil(m_k / 4) down to 1, at least two stages; used at every corner.

fmin from both start states: below a few kHz at 27 C the TSPC started with the
source high (CK high at the operating point) can fall into a mode where Q rises
at each CK edge and returns low 0.05-0.5 ms later, and stays in it; started low
it divides (ss, 27 C: pulses at 0.9-1.05 kHz from a high start, divides there
from a low start; at 125 C both starts give the same fmin within 1 %).  A
divider must divide from either state, so fmin is confirmed when it divides
from BOTH starts at (1+tol) fmin and fails from at least one at (1-tol) fmin.

A run that ngspice stops with "timestep too small" is repeated with a maximum
step of T/1000, then T/3000 (ATTEMPTS; seen only below fmin); one that stops in
all three counts as not dividing and its finding says so.

Checks, for every report row at the chosen corners (default all three):
fmax: divides at (1-tol) fmax and not at (1+tol) fmax from at least one start
(above fmax a cell may lock into dividing again from one start); fmax50: the
same on the 50 % criterion; fmin (where given; "<X" means divides at X, checked at
(1+tol) X only); tcq_*, E_*, ck_cap: |reported / measured - 1| <= tol; a blank
E must not divide at 4 GHz; clock_driver equal to the re-derived chain; vdd_V
equal to the corner's.  droop_node is not checked.

Tolerances (TOL), why, and the agreement measured
-------------------------------------------------
Measured against the main bench (cideq.sim.sweep at tt and ss, cideq_tspc_div2
and sg13g2_dfrbp_1, 12 rows, run from a copy of the working tree on
2026-12-16 before the report was committed): every fmax and fmax50 edge of this
bench lies within +-0.5 % of the reported value (36 of 36 checks at 0.995 and
1.005 x reported); fmin at 125 C within +-1 %; tcq within 0.05 %; E_dut within
0.01 %, E_clk within 0.13 %; ck_cap within 0.04 % (TSPC 5.032 fF, kit FF
3.310 fF, inv_1 input 2.976 fF; chain 1-1 for both).  On the committed report,
every row at tt, ss and ff (36 rows, 2026-12-18, Q measured from t = 0): 342
findings, 0 disagree; tcq within 0.09 %, E_dut 0.04 %, E_clk 0.16 %, ck_cap
0.5 % (the report's two decimals); every fmax, fmax50 and fmin bracket holds.

* fmax, fmax50: 3 %, six times the measured spread.  A doubled fmax fails (no
  division at 1.94 fmax), as does fmin written as fmax (MHz as GHz: it divides
  at 1.03 x that rate) and fmax50 written as fmax where they differ by > 3 %.
* fmin: 5 %: the leakage edge is where a node droops through a threshold in
  half a period, more sensitive to settling and window than fmax (measured
  1 %).  fmin and fmax are 10^3 - 10^6 apart: either in the other's column fails.
* tcq_rise, tcq_fall: 3 % of the measured value (measured 0.05 %; this bench's
  own T/100 against T/1000 difference is up to 1.4 %).  A delay taken from the
  falling CK edge is off by 500 ps (three to five times the delay), a doubled
  one by 100 %.
* E_dut, E_clk: 3 % (measured 0.13 %).  Doubled fails.
* ck_cap_fF: 3 % (measured 0.04 %).  Doubled fails.  clock_driver: equal.

  python -m cideq.sim.xcheck REPORT [--corners tt,ss,ff] [--cells a,b] [--temps 27,125] [--jobs N]

prints one line per finding and exits 0 when all agree, 1 on any
disagreement, 2 with one line on bad input.
"""
import argparse
import csv
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from . import model as vmodel
from .extract import magic_extract, repo_root, subckt_ports

COLUMNS = ["cell", "corner", "vdd_V", "temp_C", "clock_driver", "ck_cap_fF", "fmax_GHz",
           "fmax50_GHz", "fmin_MHz", "droop_node", "tcq_rise_ps", "tcq_fall_ps", "E_dut_fJ",
           "E_clk_fJ"]
CORNERS = {"tt": ("mos_tt", 1.20), "ss": ("mos_ss", 1.08), "ff": ("mos_ff", 1.32)}
CAP_CORNER = ("tt", 27.0)
EDGE = 20e-12          # source edge, 0-100 %
SETTLE = 10            # input cycles before the window
WINDOW = 64            # CK intervals in the window (even: whole Q periods); the definition's
                       # 64: near fmin a cell can glitch once in 50 cycles (seen: edge 55)
CAP_EDGES = 4          # rising edges averaged for a pin capacitance (two Q periods)
MAX_PHASE = 8
F_TCQ = 1e9
F_E = 4e9
F_CAP = 1e9
STARTS = ("high", "low")  # source levels at t = 0 for fmin (see the docstring)
FO = 4
# Numerical fallbacks (maximum step divisor, extra option), tried in order when ngspice
# stops with "timestep too small"; each is more accurate than the one before, never less.
# Seen only below fmin, at 27 C and -40 C: a precharged node boosted above VDD by the CK
# edge discharges through a half-on NMOS and Newton fails microseconds after the edge
# whatever the step ("trouble with node drv0" is the node ngspice names, not the cause).
# Tighter chgtol/abstol, gmin, trtol=1, Gear order 1, KLU or Sparse did not cure it.  A
# looser vntol (10 uV) did, but it also turned "fails" into "divides" at ss/-40 C: refused.
# A run that stops in every fallback counts as NOT dividing and its findings say so.
ATTEMPTS = ((100, ""), (1000, ""), (3000, ""))
FINE = 3               # fmin runs: every step of ATTEMPTS divided by this (T/300 first): a
                       # slow leakage drift over many cycles needs it (cideq_tspc_div2_2 at ss
                       # 27 C, 13.6 kHz: T/100 runs disagreed, T/300 and T/1000 agreed)
# Newton/LTE tolerance: 1e-5.  At 1e-3 (the value docs/bench.md names) a floating node's
# droop is under-resolved: tt/125 C fmin came out ~217 kHz, at 1e-4 ~230 kHz, at 1e-5 and
# 1e-6 both 235-245 kHz (converged); fmax, tcq and E move by < 1 %.
RELTOL = 1e-5
MEAS_DIGITS = 12       # printed digits of every .meas result (ngspice default 5: 10 ns at 1 ms)
TOL = {"fmax": 0.03, "fmax50": 0.03, "fmin": 0.05, "tcq": 0.03, "E": 0.03, "ck_cap": 0.03}
# largest |reported/measured - 1| seen against the main bench (see the docstring)
AGREEMENT = {"fmax": 0.005, "fmax50": 0.005, "fmin": 0.01, "tcq": 0.0009, "E": 0.0016,
             "ck_cap": 0.005}

KIT_DFF = "sg13g2_dfrbp_1"
KIT_PINS = {"CLK": "ck", "D": "qn", "Q": "q", "Q_N": "qn", "RESET_B": "vdut",
            "VDD": "vdut", "VSS": "0"}
# a cell's RESET_B is held at its supply, as the kit flip-flop's (released before t = 0)
CIDEQ_PINS = {"CK": "ck", "Q": "q", "QN": "qn", "Q_N": "qn", "RESET_B": "vdut", "VDD": "vdut",
              "VSS": "0"}
INV = "cideq_inv_1"


class BadInput(ValueError):
    """The report or the arguments cannot be checked (exit 2)."""


class XcheckError(RuntimeError):
    """A run of the bench itself failed (ngspice error, missing measurement)."""


@dataclass
class Finding:
    row: int            # line of the CSV (header = line 1)
    cell: str
    corner: str
    temp: float
    figure: str
    reported: str
    measured: str
    ok: bool
    tolerance: str

    def line(self) -> str:
        return (f"{'agree   ' if self.ok else 'DISAGREE'} line {self.row} {self.cell} "
                f"{self.corner} {self.temp:g}C {self.figure}: reported {self.reported or '-'}; "
                f"measured {self.measured} (tolerance {self.tolerance})")


def run_root() -> Path:
    return repo_root() / "build" / "run" / "xcheck"


# --------------------------------------------------------------------------- netlists

@dataclass
class Dut:
    cell: str
    netlist: Path
    ports: list
    pins: dict          # port -> bench net
    outputs: list       # bench nets that get FO4
    model: tuple        # Q per input cycle from the Verilog model, WINDOW + MAX_PHASE + 1 long


_NET_LOCK = threading.Lock()
_DUTS = {}


def _gds_of(cell: str) -> Path:
    if cell == KIT_DFF:
        return kit.path(kit.STDCELL_GDS)
    short = cell[len("cideq_"):]
    return repo_root() / "build" / f"{short}.gds"


_DRAWN = []


def known_cell(cell: str) -> bool:
    if cell == KIT_DFF:
        return True
    if not cell.startswith("cideq_"):
        return False
    short = cell[len("cideq_"):]
    return (repo_root() / "cells" / short / f"{short}.py").is_file()


def _draw():
    """Draw the library (cideq.draw.draw_all) and put each GDS into build/ where its layout
    differs from the one there, by an atomic rename (another bench may be reading build/)."""
    import klayout.db as db
    from ..draw import draw_all
    tmp = run_root() / "draw"
    shutil.rmtree(tmp, ignore_errors=True)
    for g in draw_all(repo_root() / "cells", tmp):
        dst = repo_root() / "build" / g.name
        if dst.is_file():
            a, b = db.Layout(), db.Layout()
            a.read(str(g))
            b.read(str(dst))
            if db.LayoutDiff().compare(a, b, db.LayoutDiff.Silent):
                continue
        dst.parent.mkdir(parents=True, exist_ok=True)
        os.replace(g, dst)


def _netlist(cell: str) -> Path:
    """Extracted, substrate/well-tied netlist of `cell` in build/run/xcheck/pex/<cell>/."""
    if cell != KIT_DFF and not _DRAWN:
        _draw()
        _DRAWN.append(True)
    # magic_extract ties a tapless cell's floating NWell to VDD and substrate to VSS
    return magic_extract(_gds_of(cell), cell, run_root() / "pex" / cell)


def _model_seq(cell: str, n: int, ports=()) -> tuple:
    """The model's Q sequence, its RESET_B (when it has one) held high as the bench holds it."""
    short = cell[len("cideq_"):] if cell.startswith("cideq_") else None
    v = repo_root() / "cells" / short / f"{short}.v" if short else None
    run = run_root() / "model" / cell
    if v is not None and v.is_file() and re.search(rf"^\s*module\s+{cell}\b", v.read_text(), re.M):
        ties = {p: 1 for p in ports if p.upper() == "RESET_B"}
        return vmodel.q_sequence(v, cell, n, run_dir=run, ties=ties)
    # the kit flip-flop wired Q_N->D: the project's plain divide-by-2 reference model
    return vmodel.q_sequence(repo_root() / "bench" / "div2_ref.v", "cideq_ref_div2", n,
                             run_dir=run)


def dut(cell: str) -> Dut:
    with _NET_LOCK:
        if cell in _DUTS:
            return _DUTS[cell]
        if not known_cell(cell):
            raise BadInput(f"unknown cell {cell!r} (neither {KIT_DFF} nor cells/<name>/<name>.py)")
        spice = _netlist(cell)
        ports = subckt_ports(spice, cell)
        table = KIT_PINS if cell == KIT_DFF else CIDEQ_PINS
        pins = {}
        for p in ports:
            if p.upper() not in table:
                raise BadInput(f"{cell}: port {p} has no place in the divider bench")
            pins[p] = table[p.upper()]
        if "ck" not in pins.values() or "q" not in pins.values():
            raise BadInput(f"{cell}: needs a clock and a Q port, has {ports}")
        # FO4 on every output net, but not on a net that also drives a DUT input: that is
        # the divider's feedback (the kit flip-flop's Q_N->D), unloaded as in a cideq divider
        nets = list(pins.values())
        outputs = sorted({n for n in nets if n in ("q", "qn") and nets.count(n) == 1})
        d = Dut(cell, spice, ports, pins, outputs, _model_seq(cell, WINDOW + MAX_PHASE + 1, ports))
        if any(x not in (0, 1) for x in d.model):
            raise XcheckError(f"{cell}: Verilog model gives x/z: {d.model}")
        _DUTS[cell] = d
        return d


def inv_netlist() -> Path:
    with _NET_LOCK:
        if INV not in _DUTS:
            _DUTS[INV] = _netlist(INV)
        return _DUTS[INV]


def _inst(name, cell, netlist, nets: dict):
    ports = subckt_ports(netlist, cell)
    low = {k.upper(): v for k, v in nets.items()}
    return f"{name} {' '.join(low[p.upper()] for p in ports)} {cell}"


# --------------------------------------------------------------------------- decks

def _f(x):
    return f"{x:.15g}"


def t_rise(k, period, start="high"):
    """Centre of the k-th rising source edge (0-based).  start "high": the source starts at
    VDD, falls at (k+1/2) T and rises at (k+1) T; "low": it starts at 0 and rises at
    (k+1/2) T, falls at (k+1) T -- the two starts of the definition (docs/bench.md): a
    bistable cell can land in a different steady mode when the first half period differs
    (seen: cideq_tspc_div2_2 at ss 27 C, 13.6 kHz)."""
    return (k + (1.0 if start == "high" else 0.5)) * period


def _pwl(vdd, period, tstop, start="high"):
    """The source edge by edge: 20 ps ramps centred on the edge times, until tstop."""
    first, second = (vdd, 0.0) if start == "high" else (0.0, vdd)
    pts = [(0.0, first)]
    h = EDGE / 2
    k = 0
    while True:
        t1, t2 = (k + 0.5) * period, (k + 1.0) * period
        if t1 + h >= tstop:
            break
        pts += [(t1 - h, first), (t1 + h, second)]
        if t2 + h < tstop:
            pts += [(t2 - h, second), (t2 + h, first)]
        k += 1
    return " ".join(f"{_f(t)} {_f(v)}" for t, v in pts)


def _head(corner, temp, netlists, title, attempt=0):
    lib, vdd = CORNERS[corner]
    opt = f".option method=gear reltol={RELTOL:g} " + ATTEMPTS[attempt][1]
    inc = "\n".join(f".include {n}" for n in dict.fromkeys(str(x) for x in netlists))
    return [f"* xcheck: {title}", f".lib {kit.path(kit.MOS_LIB)} {lib}", inc,
            f".temp {temp:g}", opt,
            f"Vdut vdut 0 {_f(vdd)}", f"Vclk vclk 0 {_f(vdd)}", f"Vld vld 0 {_f(vdd)}"], vdd


def _fo4(net, inv):
    return [_inst(f"Xld_{net}_{i}", INV, inv, {"A": net, "Y": f"ld_{net}_{i}", "VDD": "vld",
                                               "VSS": "0"}) for i in range(FO)]


def _dut_line(d: Dut):
    return _inst("Xdut", d.cell, d.netlist, d.pins)


def _chain(chain, inv):
    out, prev = [], "src"
    for s, m in enumerate(chain):
        node = "ck" if s == len(chain) - 1 else f"drv{s}"
        for i in range(m):
            out.append(_inst(f"Xdrv{s}_{i}", INV, inv, {"A": prev, "Y": node, "VDD": "vclk",
                                                         "VSS": "0"}))
        prev = node
    return out


def _step(period, attempt):
    """Maximum time step: T/100, T/1000 in the later numerical fallbacks (ATTEMPTS)."""
    return period / ATTEMPTS[attempt][0]


def divider_deck(d: Dut, corner, temp, freq, chain, attempt=0, start="high",
                 fine=False) -> str:
    inv = inv_netlist()
    period = 1.0 / freq
    lines, vdd = _head(corner, temp, [d.netlist, inv],
                       f"{d.cell} {corner} {temp:g} C {freq:.9g} Hz chain {fmt_chain(chain)}"
                       f", source starts {start} (attempt {attempt})", attempt)
    tstop = t_rise(SETTLE + WINDOW, period, start) + period
    lines.append(f"Vsrc src 0 PWL({_pwl(vdd, period, tstop, start)})")
    lines += _chain(chain, inv) + [_dut_line(d)]
    for n in d.outputs:
        lines += _fo4(n, inv)
    lines.append(".save v(ck) v(q) i(vdut) i(vclk)")
    h = _step(period, attempt) / (FINE if fine else 1)
    lines.append(f".tran {_f(h)} {_f(tstop)} 0 {_f(h)}")
    vh, v10, v90 = vdd / 2, 0.1 * vdd, 0.9 * vdd
    for k in range(1, SETTLE + WINDOW + 2):
        lines.append(f".meas tran ckr{k} WHEN v(ck)={_f(vh)} RISE={k}")
    # Q's crossings over the whole run, not from the window start: a crossing that falls on
    # a measurement's FROM is lost by ngspice (seen: cideq_tspc_div2_2 ff 125 C at 4 GHz, chain
    # delay + tcq = T/2, Q at 0.659 V of 0.66 at the window start, its rise not measured)
    for k in range(1, _M50 + 1):
        lines.append(f".meas tran qr{k} WHEN v(q)={_f(vh)} RISE={k}")
        lines.append(f".meas tran qf{k} WHEN v(q)={_f(vh)} FALL={k}")
    for k in range(1, _MFULL + 1):
        lines.append(f".meas tran qhi{k} WHEN v(q)={_f(v90)} RISE={k}")
        lines.append(f".meas tran qlo{k} WHEN v(q)={_f(v10)} FALL={k}")
    lines.append(".meas tran q0 FIND v(q) AT=0")
    e0 = t_rise(SETTLE, period, start) - period / 4
    e1 = e0 + WINDOW * period
    lines.append(f".meas tran edut INTEG i(vdut) FROM={_f(e0)} TO={_f(e1)}")
    lines.append(f".meas tran eclk INTEG i(vclk) FROM={_f(e0)} TO={_f(e1)}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


_M50 = (SETTLE + WINDOW) // 2 + 6   # VDD/2 crossings measured per direction from t = 0
_MFULL = 4 * (SETTLE + WINDOW) + 8  # 90 % rising / 10 % falling crossings measured (a CK edge
#                                     can dip Q through 90 % and back: up to ~3 a Q period seen)


def cap_deck(what: str, netlist: Path, cell: str, attempt=0) -> str:
    """Pin capacitance: `what` is 'ck' (the DUT's clock pin) or 'inv' (one inv_1 input)."""
    corner, temp = CAP_CORNER
    inv = inv_netlist()
    period = 1.0 / F_CAP
    lines, vdd = _head(corner, temp, [netlist, inv],
                       f"pin capacitance {what} of {cell} (attempt {attempt})", attempt)
    n = SETTLE + CAP_EDGES
    tstop = t_rise(n - 1, period) + period / 2
    lines.append(f"Vsrc ck 0 PWL({_pwl(vdd, period, tstop)})")
    if what == "ck":
        d = dut(cell)
        lines.append(_dut_line(d))
        for o in d.outputs:
            lines += _fo4(o, inv)
    else:
        lines.append(_inst("Xcin", INV, inv, {"A": "ck", "Y": "y", "VDD": "vdut", "VSS": "0"}))
        lines += _fo4("y", inv)
    lines.append(".save v(ck) i(vsrc)")
    h = _step(period, attempt)
    lines.append(f".tran {_f(h)} {_f(tstop)} 0 {_f(h)}")
    for j in range(CAP_EDGES):
        c = t_rise(SETTLE + j, period)
        lines.append(f".meas tran qc{j} INTEG i(vsrc) FROM={_f(c - period / 4)} "
                     f"TO={_f(c + period / 4)}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------- runs

_CACHE = {}
_CACHE_LOCK = threading.Lock()
RUNS = {"ngspice": 0, "cached": 0, "retries": 0}
_MEAS = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)", re.I | re.M)


def _spiceinit(folder: Path):
    src = kit.path(kit.NGSPICE_INIT).read_text()
    (folder / ".spiceinit").write_text(src.rstrip("\n") + "\nset num_threads=1\n")


def run_deck(make, where: str) -> dict:
    """Run the deck make(0) in build/run/xcheck/<where>-<hash>/ (cached per deck text in
    the process); on "timestep too small" run make(1), make(2), ... (len(ATTEMPTS) in all) in
    the same folder.  Returns {measure name: value} of the measures that succeeded, plus
    "_folder" and "_attempt"."""
    deck = make(0)
    key = hashlib.sha1(deck.encode()).hexdigest()
    with _CACHE_LOCK:
        ent = _CACHE.get(key)
        if ent is None:
            ent = _CACHE[key] = {"ev": threading.Event(), "val": None, "err": None}
            mine = True
        else:
            mine = False
            RUNS["cached"] += 1
    if not mine:
        ent["ev"].wait()
        if ent["err"]:
            raise ent["err"]
        return ent["val"]
    try:
        folder = run_root() / f"{where}-{key[:10]}"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        _spiceinit(folder)
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.root().parent),
                   OMP_NUM_THREADS="1", NGSPICE_MEAS_PRECISION=str(MEAS_DIGITS))
        for attempt in range(len(ATTEMPTS)):
            name = f"deck{attempt}.sp"
            (folder / name).write_text(deck if attempt == 0 else make(attempt))
            p = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env,
                               capture_output=True, text=True, stdin=subprocess.DEVNULL)
            with _CACHE_LOCK:
                RUNS["ngspice"] += 1
                RUNS["retries"] += attempt > 0
            (folder / f"ngspice{attempt}.log").write_text(p.stdout + "\n--- stderr\n" + p.stderr)
            if p.returncode == 0 or "timestep too small" not in (p.stdout + p.stderr).lower():
                break
        vals = {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(p.stdout)}
        if p.returncode != 0 and "timestep too small" in (p.stdout + p.stderr).lower():
            why = re.search(r"^.*too small.*$", p.stdout + p.stderr, re.M | re.I)
            ent["val"] = {"_folder": str(folder), "_attempt": attempt,
                          "_aborted": f"ngspice stopped in all {len(ATTEMPTS)} numerical "
                                      f"fallbacks ({why.group(0).strip()[:120]}); see {folder}"}
            return ent["val"]
        if p.returncode != 0 or not any(k.startswith(("ckr", "qc")) for k in vals):
            why = re.search(r"^.*(?:too small|[Ee]rror).*$", p.stdout + p.stderr, re.M)
            raise XcheckError(f"ngspice failed (rc {p.returncode}"
                              f"{': ' + why.group(0).strip() if why else ''}); "
                              f"see {folder / f'ngspice{attempt}.log'}")
        vals["_folder"] = str(folder)
        vals["_attempt"] = attempt
        ent["val"] = vals
        return vals
    except Exception as e:  # noqa: BLE001 - handed to every waiter
        ent["err"] = e
        raise
    finally:
        ent["ev"].set()


# --------------------------------------------------------------------------- measurement

@dataclass
class Divider:
    freq: float
    divides50: bool
    divides: bool           # full swing
    tcq_rise: float = None  # s
    tcq_fall: float = None
    e_dut: float = None     # J per input cycle
    e_clk: float = None
    why: str = ""
    folder: str = ""
    failed: bool = False    # the run could not be made (ngspice error other than the below)
    aborted: bool = False   # ngspice stopped ("timestep too small") in every fallback


def _series(vals, prefix, n):
    out = []
    for k in range(1, n + 1):
        v = vals.get(f"{prefix}{k}")
        if v is None:
            break
        out.append(v)
    return out


def analyse(vals: dict, d: Dut, freq: float, vdd: float, start="high") -> Divider:
    period = 1.0 / freq
    tw0 = t_rise(SETTLE, period, start) - period / 2
    tstop = t_rise(SETTLE + WINDOW, period, start) + period
    res = Divider(freq, False, False, folder=vals.get("_folder", ""))
    if "_aborted" in vals:
        res.why, res.aborted = vals["_aborted"], True
        return res
    ck = [t for t in _series(vals, "ckr", SETTLE + WINDOW + 1) if t > tw0]
    if len(ck) < WINDOW + 1:
        res.why = f"{len(ck)} CK rising edges after the window start, need {WINDOW + 1}"
        return res
    ck = ck[:WINDOW + 1]
    a, b = ck[0], ck[-1]
    qr, qf = _series(vals, "qr", _M50), _series(vals, "qf", _M50)
    for s in (qr, qf):
        if len(s) == _M50 and s[-1] < b:
            res.why = "more Q crossings than measured"
            return res
    ev = sorted([(t, 1) for t in qr] + [(t, 0) for t in qf])
    q0 = vals.get("q0")
    if q0 is None:
        res.why = "no v(q) at t = 0"
        return res
    level0 = 1 if q0 > vdd / 2 else 0
    # Q level just before each CK rising edge ck[0..WINDOW]
    levels, n_in = [], [0] * WINDOW
    for j, c in enumerate(ck):
        before = [e for e in ev if e[0] < c]
        levels.append(before[-1][1] if before else level0)
    for t, _ in ev:
        for j in range(WINDOW):
            if ck[j] <= t < ck[j + 1]:
                n_in[j] += 1
    ref = d.model
    seq_ok = any(list(ref[p:p + WINDOW + 1]) == levels for p in range(MAX_PHASE))
    clean = all(n_in[j] == abs(levels[j + 1] - levels[j]) for j in range(WINDOW))
    res.divides50 = seq_ok and clean
    if not res.divides50:
        res.why = ("Q level before CK edges " + "".join(map(str, levels)) +
                   ("" if clean else f"; crossings per interval {n_in}"))
    # full swing
    hi, lo = _series(vals, "qhi", _MFULL), _series(vals, "qlo", _MFULL)
    full = res.divides50
    for s in (hi, lo):
        if len(s) == _MFULL and s[-1] < tstop - period / 2:
            full, res.why = False, "more 90 %/10 % crossings than measured"
    win_ev = [e for e in ev if a <= e[0] < b]
    if full:
        for i, (t, up) in enumerate(win_ev):
            nxt = next((e[0] for e in ev if e[0] > t), tstop)
            far = hi if up else lo
            if not any(t < x <= nxt for x in far):
                full, res.why = False, f"Q {'rise' if up else 'fall'} at {t:.4e} s not full swing"
                break
            if i == 0:
                # the crossing before it (Q's crossings are measured from t = 0), or none:
                # Q at the other rail at t = 0
                prv = max([e[0] for e in ev if e[0] < t], default=None)
                back = lo if up else hi
                was = (q0 <= 0.1 * vdd) if up else (q0 >= 0.9 * vdd)
                if not (any((prv or 0.0) < x < t for x in back) or (prv is None and was)):
                    full, res.why = False, f"Q before {t:.4e} s not at the opposite rail"
                    break
    res.divides = full
    # delays: each Q crossing in the window against the last CK rise before it
    dr, df = [], []
    for t, up in win_ev:
        c = max(x for x in ck if x <= t)
        (dr if up else df).append(t - c)
    if dr:
        res.tcq_rise = sum(dr) / len(dr)
    if df:
        res.tcq_fall = sum(df) / len(df)
    if "edut" in vals:
        res.e_dut = -vdd * vals["edut"] / WINDOW
    if "eclk" in vals:
        res.e_clk = -vdd * vals["eclk"] / WINDOW
    return res


def fmt_chain(chain) -> str:
    return "-".join(str(m) for m in chain)


def chain_for(c_ck: float, c_inv: float) -> tuple:
    stages = [max(1, math.ceil(c_ck / (FO * c_inv) - 1e-9))]
    while stages[0] > 1:
        stages.insert(0, math.ceil(stages[0] / FO))
    if len(stages) < 2:
        stages.insert(0, 1)
    return tuple(stages)


def pin_cap(what: str, cell: str) -> float:
    """Capacitance (F) of the DUT's clock pin ('ck') or of one inv_1 input ('inv')."""
    vdd = CORNERS[CAP_CORNER[0]][1]
    if what == "ck":
        net = dut(cell).netlist
        vals = run_deck(lambda a: cap_deck("ck", net, cell, a), f"{cell}/cap_ck")
    else:
        net = inv_netlist()
        vals = run_deck(lambda a: cap_deck("inv", net, INV, a), f"{INV}/cap_in")
    if "_aborted" in vals:
        raise XcheckError(vals["_aborted"])
    qs = [vals.get(f"qc{j}") for j in range(CAP_EDGES)]
    if any(q is None for q in qs):
        raise XcheckError(f"capacitance measure missing in {vals.get('_folder')}")
    return -sum(qs) / len(qs) / vdd


def divider(cell, corner, temp, freq, chain, start="high", fine=False) -> Divider:
    """One run of the divider bench; start: the source's level at t = 0 ("high", this
    bench's stimulus, or "low"); fine: the fmin runs' finer step (FINE)."""
    d = dut(cell)
    vals = run_deck(lambda a: divider_deck(d, corner, temp, freq, chain, a, start, fine),
                    f"{cell}/{corner}_{temp:g}C/{freq:.6g}Hz{'' if start == 'high' else '_low'}"
                    f"{'_fine' if fine else ''}")
    return analyse(vals, d, freq, CORNERS[corner][1], start)


# --------------------------------------------------------------------------- the report

@dataclass
class Row:
    line: int
    raw: dict
    cell: str
    corner: str
    temp: float
    num: dict = field(default_factory=dict)   # column -> float or None (blank)
    below: bool = False                        # fmin written "<X": divides at X


NUMERIC = ["vdd_V", "temp_C", "ck_cap_fF", "fmax_GHz", "fmax50_GHz", "fmin_MHz", "tcq_rise_ps",
           "tcq_fall_ps", "E_dut_fJ", "E_clk_fJ"]


def read_report(path) -> list:
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"no such report: {path}")
    with open(path, newline="") as f:
        rd = csv.DictReader(f)
        cols = rd.fieldnames or []
        if cols != COLUMNS:
            missing = [c for c in COLUMNS if c not in cols]
            extra = [c for c in cols if c not in COLUMNS]
            order = ", order differs" if not missing and not extra else ""
            raise BadInput(f"{path}: wrong columns (missing {missing or 'none'}, extra "
                           f"{extra or 'none'}{order})")
        rows = []
        for i, r in enumerate(rd, start=2):
            if None in r or any(v is None for v in r.values()):
                raise BadInput(f"{path} line {i}: {len(r)} fields, expected {len(COLUMNS)}")
            if r["corner"] not in CORNERS:
                raise BadInput(f"{path} line {i}: unknown corner {r['corner']!r}")
            row = Row(i, r, r["cell"], r["corner"], 0.0)
            for c in NUMERIC:
                s = r[c].strip()
                if s == "":
                    row.num[c] = None
                    continue
                if c == "fmin_MHz" and s.startswith("<"):
                    row.below = True    # divides at the bottom of the main bench's range
                    s = s[1:].strip()
                try:
                    row.num[c] = float(s)
                except ValueError:
                    raise BadInput(f"{path} line {i}: {c} = {s!r} is not a number") from None
                if not math.isfinite(row.num[c]):
                    raise BadInput(f"{path} line {i}: {c} = {s!r} is not a finite number")
            if row.num["temp_C"] is None or row.num["vdd_V"] is None:
                raise BadInput(f"{path} line {i}: temp_C and vdd_V must be given")
            row.temp = row.num["temp_C"]
            rows.append(row)
    return rows


def check(report, corners=tuple(CORNERS), cells=None, jobs=2, temps=None) -> list:
    """Cross-check every row of `report` at `corners` (and `cells`, default all; `temps`,
    default all) with at most `jobs` ngspice processes at a time.  Returns a list of
    Finding."""
    corners = list(corners)
    for c in corners:
        if c not in CORNERS:
            raise BadInput(f"unknown corner {c!r} (known: {', '.join(CORNERS)})")
    rows = read_report(report)
    for r in rows:
        if not known_cell(r.cell):
            raise BadInput(f"line {r.line}: unknown cell {r.cell!r}")
    present = {r.cell for r in rows}
    if cells:
        for c in cells:
            if not known_cell(c):
                raise BadInput(f"unknown cell {c!r}")
            if c not in present:
                raise BadInput(f"cell {c!r} is not in the report")
    rows = [r for r in rows if r.corner in corners and (not cells or r.cell in cells)
            and (temps is None or r.temp in temps)]
    if not rows:
        raise BadInput(f"no report rows at corners {','.join(corners)}"
                       f"{' for ' + ','.join(cells) if cells else ''}"
                       f"{' at ' + ','.join(f'{t:g}' for t in temps) + ' C' if temps else ''}")
    jobs = max(1, int(jobs))
    cellset = sorted({r.cell for r in rows})
    for c in cellset:
        dut(c)
    inv_netlist()

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        # phase 1: pin capacitances and the chain of each cell
        fut = {("inv", None): ex.submit(pin_cap, "inv", INV)}
        for c in cellset:
            fut[("ck", c)] = ex.submit(pin_cap, "ck", c)
        c_inv = fut[("inv", None)].result()
        caps = {c: fut[("ck", c)].result() for c in cellset}
        chains = {c: chain_for(caps[c], c_inv) for c in cellset}

        # phase 2: every divider run the rows need
        plan = []
        for r in rows:
            n = r.num
            for fig, tol in (("fmax_GHz", TOL["fmax"]), ("fmax50_GHz", TOL["fmax50"])):
                if n[fig] is not None and n[fig] > 0:
                    plan += [(r, n[fig] * 1e9 * (1 - tol), "high", False)]
                    plan += [(r, n[fig] * 1e9 * (1 + tol), st, False) for st in STARTS]
            if n["fmin_MHz"] is not None and n["fmin_MHz"] > 0:
                fs = [n["fmin_MHz"] * 1e6 * (1 + TOL["fmin"])]
                if not r.below:
                    fs.append(n["fmin_MHz"] * 1e6 * (1 - TOL["fmin"]))
                plan += [(r, f, st, True) for f in fs for st in STARTS]
            plan += [(r, F_TCQ, "high", False), (r, F_E, "high", False)]
        # longest first (low rates run more steps per cycle near the edges), both workers busy
        plan.sort(key=lambda p: p[1])
        todo = {}
        for r, f, st, fine in plan:
            k = (r.cell, r.corner, r.temp, _fkey(f), st, fine)
            if k not in todo:
                todo[k] = ex.submit(divider, r.cell, r.corner, r.temp, _fkey(f), chains[r.cell],
                                    st, fine)
        res = {}
        for k, v in todo.items():
            try:
                res[k] = v.result()
            except XcheckError as e:
                res[k] = Divider(k[3], False, False, why=f"RUN FAILED: {e}", failed=True)

    def at(r, f, start="high", fine=False):
        return res[(r.cell, r.corner, r.temp, _fkey(f), start, fine)]

    def verdict(d, full=True):
        if d.failed:
            return "RUN FAILED"
        if d.aborted:
            return "fails (ngspice stopped in every fallback, counted as not dividing)"
        return "divides" if (d.divides if full else d.divides50) else "fails"

    out = []
    for r in rows:
        n = r.num

        def add(fig, rep, meas, ok, tol):
            out.append(Finding(r.line, r.cell, r.corner, r.temp, fig, rep, meas, ok, tol))

        lib, vdd = CORNERS[r.corner]
        add("vdd_V", r.raw["vdd_V"], f"{vdd:.2f} ({r.corner})", abs(n["vdd_V"] - vdd) < 1e-6,
            "equal")
        add("clock_driver", r.raw["clock_driver"], fmt_chain(chains[r.cell]),
            r.raw["clock_driver"].strip() == fmt_chain(chains[r.cell]), "equal")
        txt, ok = _rel(n["ck_cap_fF"], caps[r.cell] * 1e15, TOL["ck_cap"])
        add("ck_cap_fF", r.raw["ck_cap_fF"], f"{txt}; inv_1 input {c_inv * 1e15:.3f}", ok,
            f"{TOL['ck_cap']:.0%}")
        for fig, key, full in (("fmax_GHz", "fmax", True), ("fmax50_GHz", "fmax50", False)):
            tol = TOL[key]
            if n[fig] is None or n[fig] <= 0:
                add(fig, r.raw[fig], "a positive toggle rate is required", False, f"{tol:.0%}")
                continue
            # above the figure a cell may divide again from one start (seen: cideq_tspc_div2_2
            # at ss 27 C locks into dividing after ~30 cycles at 1.03 x fmax50 from a high
            # start): the figure holds if it fails there from at least one start
            lo = at(r, n[fig] * 1e9 * (1 - tol))
            his = [at(r, n[fig] * 1e9 * (1 + tol), st) for st in STARTS]
            d_lo = lo.divides if full else lo.divides50
            d_hi = all((h.divides if full else h.divides50) for h in his)
            failed = lo.failed or any(h.failed for h in his)
            add(fig, r.raw[fig], f"{verdict(lo, full)} at {lo.freq / 1e9:.5g} GHz (must divide), "
                + "; ".join(f"{verdict(h, full)} at {h.freq / 1e9:.5g} GHz from a {st} start"
                            for st, h in zip(STARTS, his)) + " (must fail from one)"
                + (f" [{lo.why or his[0].why or his[1].why}]" if failed else ""),
                d_lo and not d_hi and not failed, f"{tol:.0%}")
        if n["fmin_MHz"] is not None:
            tol = TOL["fmin"]
            if n["fmin_MHz"] <= 0:
                add("fmin_MHz", r.raw["fmin_MHz"], "a positive toggle rate is required", False,
                    f"{tol:.0%}")
            else:
                f_hi = n["fmin_MHz"] * 1e6 * (1 + tol)
                his = [at(r, f_hi, st, True) for st in STARTS]
                txt = "; ".join(f"{verdict(h)} at {f_hi / 1e6:.5g} MHz from a {st} start"
                                for st, h in zip(STARTS, his)) + " (must divide from both)"
                ok = all(h.divides for h in his)
                if not r.below:
                    f_lo = n["fmin_MHz"] * 1e6 * (1 - tol)
                    los = [at(r, f_lo, st, True) for st in STARTS]
                    txt += "; " + "; ".join(f"{verdict(h)} at {f_lo / 1e6:.5g} MHz from a {st} "
                                            f"start" for st, h in zip(STARTS, los))
                    txt += " (must fail from one)"
                    ok = ok and not all(h.divides for h in los)
                else:
                    los = []
                bad = [h for h in his + los if h.failed]
                add("fmin_MHz", r.raw["fmin_MHz"], txt + (f" [{bad[0].why}]" if bad else ""),
                    ok and not bad, f"{tol:.0%}")
        t = at(r, F_TCQ)
        for fig, m in (("tcq_rise_ps", t.tcq_rise), ("tcq_fall_ps", t.tcq_fall)):
            tol = TOL["tcq"]
            if not t.divides or m is None:
                add(fig, r.raw[fig], f"does not divide at 1 GHz ({t.why})", False, f"{tol:.0%}")
                continue
            add(fig, r.raw[fig], *_rel(n[fig], m * 1e12, tol), f"{tol:.0%}")
        e = at(r, F_E)
        for fig, m in (("E_dut_fJ", e.e_dut), ("E_clk_fJ", e.e_clk)):
            tol = TOL["E"]
            rep = n[fig]
            if e.failed:
                add(fig, r.raw[fig], f"RUN FAILED at 4 GHz [{e.why}]", False, f"{tol:.0%}")
            elif not e.divides:
                add(fig, r.raw[fig], "blank (does not divide at 4 GHz)", rep is None,
                    "blank where it does not divide")
            else:
                add(fig, r.raw[fig], *_rel(rep, m * 1e15, tol), f"{tol:.0%}")
    return out


def _rel(rep, meas, tol):
    """(text, ok) for a figure compared relative to the measured value."""
    if rep is None:
        return f"{meas:.4g} (reported blank)", False
    dev = rep / meas - 1
    return f"{meas:.4g} (reported {dev:+.2%})", abs(dev) <= tol


def _fkey(f: float) -> float:
    """Frequencies to 9 significant digits (the same deck for the same rounded value)."""
    return float(f"{f:.9g}")


class _Args(argparse.ArgumentParser):
    def error(self, message):
        print(f"xcheck: bad input: {message}")
        raise SystemExit(2)


def main(argv=None) -> int:
    p = _Args(prog="python -m cideq.sim.xcheck",
                                description="Cross-check the divider report with a "
                                            "separately written bench.")
    p.add_argument("report")
    p.add_argument("--corners", default=",".join(CORNERS))
    p.add_argument("--cells", default="")
    p.add_argument("--temps", default="", help="comma list of °C (default: every row's)")
    p.add_argument("--jobs", type=int, default=2)
    a = p.parse_args(argv)
    try:
        if a.jobs < 1:
            raise BadInput(f"--jobs must be at least 1, got {a.jobs}")
        corners = [c for c in a.corners.split(",") if c]
        cells = [c for c in a.cells.split(",") if c] or None
        try:
            temps = [float(t) for t in a.temps.split(",") if t] or None
        except ValueError:
            raise BadInput(f"--temps takes numbers, got {a.temps!r}") from None
        found = check(a.report, corners, cells, a.jobs, temps)
    except BadInput as e:
        print(f"xcheck: bad input: {e}")
        return 2
    except kit.NoKit as e:
        print(f"xcheck: bad input: {e}")
        return 2
    except XcheckError as e:
        print(f"xcheck: the bench failed: {e}")
        return 1
    for f in found:
        print(f.line())
    bad = sum(not f.ok for f in found)
    print(f"xcheck: {len(found)} findings, {bad} disagree; {RUNS['ngspice']} ngspice runs")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
