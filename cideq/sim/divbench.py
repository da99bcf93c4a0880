"""The project's divider bench (docs/bench.md): one bench for every reported figure.

A 20 ps-edge source drives a chain of extracted cideq_inv_1 copies sized for the DUT's
clock pin; every DUT output drives four extracted cideq_inv_1 inputs; DUT, clock driver
and loads have their own supplies.  "Divides" is judged on the waveforms at the DUT's
pins: at most one Q event (VDD/2 crossing) between two CK rising edges over 64 cycles
after 8 of settling, every Q swing reaching 10 % and 90 % of VDD, and Q's levels equal to the
Verilog model at some phase.  The figures are `fmax` (also on the 50 % criterion), `fmin`
(with the node whose droop stops the cell), `tcq` and `energy`; the sweep over corners
and temperatures is cideq.sim.sweep.

Limits are counts (cycles, bisection steps), never seconds.  One ngspice process per
run, one thread, one folder per run under build/run/bench/.
"""
from __future__ import annotations

import math
import os
from array import array
import re
import shutil
import subprocess
import threading
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from . import model as vmodel
from .extract import magic_extract, repo_root, subckt_elements, subckt_ports

# ---------------------------------------------------------------- the bench, as stated
CORNERS = {"tt": ("mos_tt", 1.20), "ss": ("mos_ss", 1.08), "ff": ("mos_ff", 1.32)}
TEMPS = (-40.0, 27.0, 125.0)
EDGE = 20e-12                 # source rise = fall (0-100 %), every frequency
SETTLE = 8                    # input cycles before the window
NCYC = 64                     # input cycles in the window
TAIL = 3                      # cycles after the window (the last swing completes)
STEP_DIV = 100                # maximum transient step = T / STEP_DIV
STEP_DIV_FMIN = 300           # the lowest-toggle-rate runs: slow leakage drift over many cycles
RELTOL = 1e-5                 # floating nodes walk with a looser Newton/LTE tolerance
OPTIONS = f"method=gear maxord=2 reltol={RELTOL:g}"
# if ngspice stops on "timestep too small" (seen only at low rates, at a CK edge after long
# steps): the same run again with a finer step, tighter tolerances, backward Euler, another
# step -- each stricter than the first, never looser.  (step divisor, options)
RETRIES = ((1000, OPTIONS),
           (STEP_DIV, OPTIONS + " vntol=1e-8 trtol=1"),
           (STEP_DIV, f"method=gear maxord=1 reltol={RELTOL:g} vntol=1e-8 trtol=1"),
           (300, OPTIONS))
FANOUT = 4                    # clock driver: each stage drives at most 4x its input
LOADS = 4                     # inv_1 inputs on every DUT output (FO4)
FULL_LO, FULL_HI = 0.1, 0.9   # full-swing levels (fraction of VDD)
MAX_PHASE = 8                 # phases tried against the Verilog model
STEPS = 12                    # bisection steps
FMAX_RANGE = (0.25e9, 16e9)   # linear bisection
FMIN_RANGE = (10e3, 100e6)    # geometric bisection, downward
CONFIRM = 0.01                # the figure is confirmed 1 % beyond it
F_DELAY = 1e9                 # CK->Q delays measured here
F_ENERGY = 4e9                # energy per input cycle measured here (where it divides)
CAP_FREQ = 1e9                # pin capacitance: charge of a 20 ps edge at this rate
CAP_CORNER = ("tt", 27.0)
HOLD_SKIP = (1e-9, 0.1)       # droop: skip min(1 ns, 10 % of the half period) after a CK edge
RAIL_BAND = 0.1               # droop: a window starts within 10 % of VDD of a rail

INV = "cideq_inv_1"
KIT_FF = "sg13g2_dfrbp_1"
REF_MODEL = "bench/div2_ref.v"
REF_MODULE = "cideq_ref_div2"
TEMPLATE = "bench/divider.sp.tmpl"


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- devices under test
@dataclass(frozen=True)
class Dut:
    cell: str
    pins: tuple               # ((port, bench net), ...): nets ck, q, vdd, vss or internal
    outputs: tuple            # bench nets that get the FO4 load (never a feedback net)
    dynamic: bool             # has a lowest toggle rate (TSPC)
    gds: str                  # "kit" or the GDS file name under build/
    model: str = ""           # Verilog model (repo-relative); "" = the generic divide-by-2
    module: str = ""
    cdl: str = ""             # schematic that names the extracted nets ("" = none)

    def __post_init__(self):
        # a net on two DUT ports is a divider's feedback (Q_N->D): it carries that input and
        # nothing more; a load there would slow the loop and no cideq divider has one
        nets = [n for _, n in self.pins]
        fed_back = [n for n in self.outputs if nets.count(n) > 1]
        if fed_back:
            raise BenchError(f"{self.cell}: {fed_back} feed back into the DUT; a feedback net "
                             "carries no load")

    @property
    def pin_map(self):
        return dict(self.pins)


def _cell_modules():
    from ..draw import cell_modules
    return cell_modules(repo_root() / "cells")


# inputs a divider may have beside CK, held at a level for the toggle-rate bench (the net
# they are wired to; the Verilog model sees the same level): an active-low reset inactive
BENCH_TIES = {"RESET_B": "vdd"}
# clocked cells of cells/ that are drawn and signed off but not yet in this bench, with what
# the bench still lacks for them: library_duts leaves them out by name (the report has no
# rows for them yet, and CI re-measures the report's rows).  Each entry must name a clocked
# cell with an input the bench cannot wire yet; once it can, the entry is an error.
PENDING = {"cideq_tspc_div23": "issue 9: the dual-modulus prescaler needs a row per modulus "
                               "(MC high: divide by 3, MC low: by 2) and its figures"}


def library_duts() -> dict:
    """Every clocked cell of cells/ (a CK input and a Q output), in name order, then the
    kit flip-flop wired as a divider (Q_N->D and nothing else, FO4 on Q, RESET_B high).  A cell's RESET_B input is
    tied high (BENCH_TIES), as the kit flip-flop's.  A cell with an input the bench cannot
    wire is an error, unless PENDING names it (it is then left out)."""
    out, pending = {}, set()
    for mod in _cell_modules():
        pins = getattr(mod, "PINS", {})
        if pins.get("CK") != "input" or pins.get("Q") != "output":
            continue
        extra = [p for p in pins if p not in ("CK", "Q", "VDD", "VSS")]
        unwired = [p for p in extra if not (p in BENCH_TIES and pins[p] == "input")]
        if unwired and mod.CELL in PENDING:
            pending.add(mod.CELL)
            continue
        if unwired:
            raise BenchError(f"{mod.CELL}: pins {unwired} need a wiring in the bench")
        ties = tuple((p, BENCH_TIES[p]) for p in extra)
        out[mod.CELL] = Dut(mod.CELL, (("CK", "ck"), ("Q", "q")) + ties +
                            (("VDD", "vdd"), ("VSS", "vss")),
                            ("q",), bool(getattr(mod, "DYNAMIC", False)), f"{mod.SHORT}.gds",
                            f"cells/{mod.SHORT}/{mod.SHORT}.v", mod.CELL, f"cdl/{mod.CELL}.cdl")
    # the kit flip-flop as a divider uses it: Q_N drives D and nothing else (its feedback,
    # internal and unloaded in a cideq divider), Q carries the FO4 as every cideq output does
    out[KIT_FF] = Dut(KIT_FF, (("CLK", "ck"), ("Q", "q"), ("Q_N", "qn"), ("D", "qn"),
                               ("RESET_B", "vdd"), ("VDD", "vdd"), ("VSS", "vss")),
                      ("q",), False, "kit", cdl="kit")
    stale = sorted(set(PENDING) - pending)
    if stale:
        raise BenchError(f"PENDING names {stale}: no clocked cell of cells/ with an input the "
                         "bench cannot wire (remove the entry)")
    return out


def dut(cell: str) -> Dut:
    d = library_duts()
    if cell not in d:
        why = f" (pending: {PENDING[cell]})" if cell in PENDING else ""
        raise BenchError(f"no clocked cell {cell!r} in the bench{why} (known: {', '.join(d)})")
    return d[cell]


# ---------------------------------------------------------------- netlists
_NET_LOCK = threading.Lock()
_NETLISTS: dict = {}


def run_root() -> Path:
    return repo_root() / "build" / "run" / "bench"


def netlist(cell: str, gds: str | None = None) -> Path:
    """Magic extraction (pre_layout=0) of a cell, once per process."""
    with _NET_LOCK:
        if cell in _NETLISTS:
            return _NETLISTS[cell]
        if cell == INV:
            src = repo_root() / "build" / "inv_1.gds"
        elif (gds or dut(cell).gds) == "kit":
            src = kit.path(kit.STDCELL_GDS)
        else:
            src = repo_root() / "build" / (gds or dut(cell).gds)
        if not src.is_file():
            raise BenchError(f"no GDS {src} for {cell}: draw the library first "
                             "(cideq draw --template tall cells/)")
        out = magic_extract(src, cell, run_dir=run_root() / "pex" / cell)
        _NETLISTS[cell] = out
        return out


def gate_nets(spice: Path, cell: str) -> list:
    """Internal (non-port) nets of `cell` that drive a transistor gate."""
    ports = {p.lower() for p in subckt_ports(spice, cell)}
    gates = {nets[1] for _, nets, m in subckt_elements(spice, cell)
             if m.lower().startswith("sg13_") and len(nets) >= 4}
    return sorted(g for g in gates if g.lower() not in ports)


def schematic_names(spice: Path, cdl: Path, cell: str) -> dict:
    """{extracted net (lower case): schematic net} from KLayout's netlist comparer
    (capacitors dropped, devices by W/L).  Empty when the two do not match."""
    import klayout.db as db

    class _Reader(db.NetlistSpiceReaderDelegate):
        def wants_subcircuit(self, name):
            return name.lower().startswith("sg13_")

        def element(self, circuit, el, name, model, value, nets, params):
            if el in ("C", "R"):
                return True
            if el not in ("X", "M") or not model.lower().startswith("sg13_"):
                return super().element(circuit, el, name, model, value, nets, params)
            nl = circuit.netlist()
            cls = nl.device_class_by_name(model.upper())
            if cls is None:
                cls = db.DeviceClassMOS4Transistor()
                cls.name = model.upper()
                nl.add(cls)
            d = circuit.create_device(cls, name)
            for term, n in zip(("D", "G", "S", "B"), nets):
                d.connect_terminal(term, n)
            d.set_parameter("W", float(params.get("W", 0)) * 1e6)
            d.set_parameter("L", float(params.get("L", 0)) * 1e6)
            return True

    def read(p):
        nl = db.Netlist()
        nl.read(str(p), db.NetlistSpiceReader(_Reader()))
        nl.make_top_level_pins()
        nl.purge()
        nl.combine_devices()
        return nl

    a, b = read(spice), read(cdl)
    xref = db.NetlistCrossReference()
    if not db.NetlistComparer().compare(a, b, xref):
        return {}
    out = {}
    for cp in xref.each_circuit_pair():
        if not cp.first() or cp.first().name.lower() != cell.lower():
            continue
        for np_ in xref.each_net_pair(cp):
            if np_.first() and np_.second():
                out[np_.first().expanded_name().lower()] = np_.second().expanded_name()
    return out


def _schematic(d: Dut) -> Path | None:
    if not d.cdl:
        return None
    if d.cdl == "kit":
        return kit.path(kit.STDCELL_CDL)
    p = repo_root() / d.cdl
    return p if p.is_file() else None


# ---------------------------------------------------------------- deck
def _inst(name, spice, cell, conn: dict) -> str:
    ports = subckt_ports(spice, cell)
    low = {k.lower(): v for k, v in conn.items()}
    missing = [p for p in ports if p.lower() not in low]
    if missing:
        raise BenchError(f"{cell}: ports {missing} are not wired")
    extra = set(low) - {p.lower() for p in ports}
    if extra:
        raise BenchError(f"{cell}: {sorted(extra)} are not ports ({ports})")
    nets = ["0" if low[p.lower()] == "vss" else low[p.lower()] for p in ports]
    return f"X{name} {' '.join(nets)} {cell}"


def chain_lines(chain, inv_spice) -> list:
    """Stage k (1-based) has chain[k-1] inv_1 copies from node c{k-1} to c{k}; c0 = src,
    the last node is ck."""
    out, n = [], len(chain)
    for k, m in enumerate(chain, 1):
        a = "src" if k == 1 else f"c{k - 1}"
        y = "ck" if k == n else f"c{k}"
        for i in range(m):
            out.append(_inst(f"drv{k}_{i}", inv_spice, INV,
                             {"A": a, "Y": y, "VDD": "vclk", "VSS": "vss"}))
    return out


def load_lines(outputs, inv_spice) -> list:
    return [_inst(f"ld_{n}_{i}", inv_spice, INV, {"A": n, "Y": f"ld_{n}_{i}", "VDD": "vld",
                                                   "VSS": "vss"})
            for n in outputs for i in range(LOADS)]


def cycles_total() -> int:
    return SETTLE + NCYC + TAIL


def deck(d: Dut, chain, corner, temp, freq, save=(), cycles=None, step_div=STEP_DIV,
         options=OPTIONS, start="low") -> str:
    """The bench deck for one run (a transient written as ASCII raw to out.raw)."""
    models, vdd = CORNERS[corner]
    dut_sp, inv_sp = netlist(d.cell), netlist(INV)
    T = 1.0 / freq
    cycles = cycles or cycles_total()
    vecs = ["v(ck)"] + [f"v({n})" for n in d.outputs] + ["i(vdut)", "i(vclk)"] + \
        [f"v(xdut.{n})" for n in save]
    body = "\n".join(chain_lines(chain, inv_sp) + [_inst("dut", dut_sp, d.cell, d.pin_map)] +
                     load_lines(d.outputs, inv_sp))
    text = (repo_root() / TEMPLATE).read_text()
    subs = dict(moslib=kit.path(kit.MOS_LIB), corner=models, inv=inv_sp, dut=dut_sp,
                temp=f"{temp:g}", vdd=f"{vdd:g}", td=f"{T / 2:.6e}", edge=f"{EDGE:.6e}",
                pw=f"{T / 2 - EDGE:.6e}", period=f"{T:.6e}", body=body,
                step=f"{T / step_div:.6e}", tstop=f"{cycles * T:.6e}", vectors=" ".join(vecs),
                cell=d.cell, chain="-".join(map(str, chain)), freq=f"{freq:.6e}",
                options=options, v0=f"{0 if start == 'low' else vdd:g}",
                v1=f"{vdd if start == 'low' else 0:g}", start=start)
    return re.sub(r"\$\{(\w+)\}", lambda m: str(subs[m.group(1)]), text)


# ---------------------------------------------------------------- running ngspice
def _spiceinit(folder: Path):
    src = kit.path(kit.NGSPICE_INIT).read_text()
    (folder / ".spiceinit").write_text(src.rstrip("\n") + "\nset num_threads=1\n")


def ngspice(folder: Path, text: str) -> subprocess.CompletedProcess:
    """Write `text` as folder/deck.sp beside the kit's .spiceinit (one thread) and run
    ngspice on it in batch mode; a stale out.raw is removed first.  Every ngspice run of
    the bench goes through here."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _spiceinit(folder)
    (folder / "out.raw").unlink(missing_ok=True)
    (folder / "deck.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.root().parent), OMP_NUM_THREADS="1")
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)


def run_deck(folder: Path, text: str) -> dict:
    """Run one ngspice deck (text, writing out.raw) in `folder`; its vectors (read_raw)
    with "_log" (stdout) and "_folder"; AssertionError naming the log when ngspice fails
    or writes no out.raw."""
    folder = Path(folder)
    p = ngspice(folder, text)
    (folder / "ngspice.log").write_text(p.stdout + "\n--- stderr\n" + p.stderr)
    raw = folder / "out.raw"
    assert p.returncode == 0 and raw.is_file(), f"ngspice failed; see {folder / 'ngspice.log'}"
    data = read_raw(raw)
    data["_log"], data["_folder"] = p.stdout, folder
    return data


def driven_transient(folder: Path, cell: str, dut_spice: Path, chain, corner, temp, period,
                     cycles, step_div, pins: dict, driven: dict, title: str) -> dict:
    """One transient of a divider cell with inputs beside CK: the bench's source, clock
    driver `chain`, FO4 on q, separate supplies, Gear at reltol 1e-5, step period/step_div;
    each net of `driven` ({net: PWL text}) made by one extracted cideq_inv_1 on the clock
    driver's supply from a PWL source at net + "n" (so the PWL is the net's complement).
    pins: the DUT's ports -> nets (ck, q, vdd, vss and the driven nets).  Saves v(ck), v(q)
    and the driven nets; returns run_deck's vectors with "_vdd"."""
    models, vdd = CORNERS[corner]
    inv_sp = netlist(INV)
    body = chain_lines(chain, inv_sp)
    for net in driven:
        body.append(_inst(f"{net}drv", inv_sp, INV, {"A": f"{net}n", "Y": net, "VDD": "vclk",
                                                     "VSS": "vss"}))
    body.append(_inst("dut", dut_spice, cell, pins))
    body += load_lines(("q",), inv_sp)
    vectors = " ".join(["v(ck)"] + [f"v({n})" for n in driven] + ["v(q)"])
    lines = [f"* {title}, {corner} {temp:g} C", f".lib {kit.path(kit.MOS_LIB)} {models}",
             f".include {inv_sp}", f".include {dut_spice}", f".temp {temp:g}", f".option {OPTIONS}",
             f"Vdut vdd 0 {vdd:g}", f"Vclk vclk 0 {vdd:g}", f"Vld vld 0 {vdd:g}",
             f"Vsrc src 0 PULSE(0 {vdd:g} {period / 2:.6e} {EDGE:.6e} {EDGE:.6e} "
             f"{period / 2 - EDGE:.6e} {period:.6e})",
             *[f"V{net} {net}n 0 PWL({pwl})" for net, pwl in driven.items()], *body,
             f".tran {period / step_div:.6e} {cycles * period:.6e}",
             ".control", f"save {vectors}", "run", "set filetype=ascii",
             f"write out.raw {vectors}", ".endc", ".end", ""]
    data = run_deck(folder, "\n".join(lines))
    data["_vdd"] = vdd
    return data


def read_raw(path: Path) -> dict:
    """ASCII ngspice raw file -> {vector name: [values]} (real data)."""
    lines = Path(path).read_text().splitlines()
    i = 0
    nvars = npts = 0
    names = []
    while i < len(lines):
        ln = lines[i]
        if ln.startswith("No. Variables:"):
            nvars = int(ln.split(":")[1])
        elif ln.startswith("No. Points:"):
            npts = int(ln.split(":")[1])
        elif ln.startswith("Variables:"):
            for k in range(nvars):
                names.append(lines[i + 1 + k].split()[1].lower())
            i += nvars
        elif ln.startswith("Values:"):
            i += 1
            break
        i += 1
    flat = []
    for ln in lines[i:]:
        for tok in ln.split():
            flat.append(tok)
    # each point: index, then nvars values; kept as arrays of doubles (the runs are cached)
    per = nvars + 1
    if len(flat) < npts * per:
        raise BenchError(f"raw file {path} is short ({len(flat)} of {npts * per} numbers)")
    return {n: array("d", map(float, flat[1 + k:npts * per:per])) for k, n in enumerate(names)}


_RUN_LOCK = threading.Lock()
_RUN_LOCKS: dict = {}
_RUNS: dict = {}
PROGRESS = None               # callable(folder) called after every ngspice run


def simulate(d: Dut, chain, corner, temp, freq, save=(), tag="", step_div=STEP_DIV,
             options=OPTIONS, start="low") -> dict:
    """One transient; returns the saved vectors (cached per process).  start: the source's
    level at t = 0 ("low": first edge rising at T/2; "high": first edge falling at T/2)."""
    if start not in ("low", "high"):
        raise BenchError(f"start {start!r}: low or high")
    key = (d.cell, tuple(chain), corner, float(temp), float(freq), tuple(save), step_div, options,
           start)
    with _RUN_LOCK:
        lock = _RUN_LOCKS.setdefault(key, threading.Lock())
    with lock:
        if key in _RUNS:
            if PROGRESS:
                PROGRESS(None)
            return _RUNS[key]
        folder = (run_root() / d.cell / f"{corner}_{temp:g}C" /
                  f"{tag or 'run'}{'_hi' if start == 'high' else ''}_{freq:.6e}Hz")
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        log = ""
        for div, opts in ((step_div, options),) + RETRIES:
            p = ngspice(folder, deck(d, chain, corner, temp, freq, save, step_div=div,
                                     options=opts, start=start))
            log += f"=== T/{div}, .option {opts}\n{p.stdout}\n--- stderr\n{p.stderr}\n"
            if "Timestep too small" not in p.stdout + p.stderr:
                break
        (folder / "ngspice.log").write_text(log)
        raw = folder / "out.raw"
        if p.returncode != 0 or not raw.is_file():
            why = re.search(r"^.*(?:Timestep too small|[Ee]rror).*$", p.stdout + p.stderr, re.M)
            raise BenchError(f"ngspice failed (rc {p.returncode}"
                             f"{': ' + why.group(0).strip() if why else ''}); "
                             f"see {folder / 'ngspice.log'}")
        data = read_raw(raw)
        raw.unlink()                          # waveforms are not kept (ASCII, large)
        data["_folder"] = str(folder)
        _RUNS[key] = data
        if PROGRESS:
            PROGRESS(folder)
        return data


# ---------------------------------------------------------------- waveform measurements
def crossings(t, v, level, rising=None) -> list:
    """[(time, +1 rising / -1 falling)] of v crossing `level`, linearly interpolated."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if a < 0 <= b and rising in (None, True):
            out.append((t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a), 1))
        elif a >= 0 > b and rising in (None, False):
            out.append((t[i - 1] + (t[i] - t[i - 1]) * a / (a - b), -1))
    return out


def interp(t, v, x) -> float:
    import bisect
    i = bisect.bisect_left(t, x)
    if i <= 0:
        return v[0]
    if i >= len(t):
        return v[-1]
    return v[i - 1] + (v[i] - v[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1])


def integral(t, y, a, b) -> float:
    """Trapezoid integral of y over [a, b] on the solver's time points."""
    s = 0.0
    for i in range(1, len(t)):
        lo, hi = max(a, t[i - 1]), min(b, t[i])
        if hi <= lo:
            continue
        s += (interp(t, y, lo) + interp(t, y, hi)) / 2 * (hi - lo)
    return s


def matches(levels, ref, max_phase=MAX_PHASE) -> bool:
    """levels equal ref[s:s+len(levels)] for some phase s < max_phase (unknown start)."""
    n = len(levels)
    return any(ref[s:s + n] == list(levels) for s in range(max_phase) if len(ref) >= s + n)


@dataclass
class Verdict:
    divides: bool             # full-swing criterion (1, 2, 3)
    divides50: bool           # 50 % figure (1, 3)
    why: str                  # first reason it does not divide (full swing), "" if it does
    edges: list = field(default_factory=list)      # CK rising edges t_SETTLE .. t_SETTLE+N
    events: list = field(default_factory=list)     # Q events (t, +-1), whole transient
    levels: list = field(default_factory=list)     # Q level at each window edge


def level_at(t, q, ev, x, vdd) -> int:
    """Q's level at time x: that of its last event (VDD/2 crossing) before x, or v(Q) > VDD/2
    where there was none."""
    before = [s for tx, s in ev if tx < x]
    return (1 if before[-1] > 0 else 0) if before else int(interp(t, q, x) > vdd / 2)


def edge_levels(t, ck, q, vdd, edges):
    """[(Q before the falling CK edge inside [t_k, t_k+1), Q at t_k+1)] over the window's
    intervals (edges: its rising edges t_k), or None when an interval has not one falling edge."""
    falls = [x for x, _ in crossings(t, ck, vdd / 2, rising=False)]
    ev = crossings(t, q, vdd / 2)
    out = []
    for a, b in zip(edges, edges[1:]):
        f = [x for x in falls if a < x < b]
        if len(f) != 1:
            return None
        out.append((level_at(t, q, ev, f[0], vdd), level_at(t, q, ev, b, vdd)))
    return out


def judge(t, ck, q, vdd, ref, settle=SETTLE, ncyc=NCYC, max_phase=MAX_PHASE) -> Verdict:
    """Apply docs/bench.md's "divides" to one transient (t, v(CK), v(Q)).

    ref: the Verilog model's Q before each rising edge (at least ncyc + max_phase long)."""
    ck_up = [x for x, _ in crossings(t, ck, vdd / 2, rising=True)]
    if len(ck_up) < settle + ncyc + 1:
        return Verdict(False, False, f"only {len(ck_up)} CK rising edges")
    edges = ck_up[settle:settle + ncyc + 1]
    ev = crossings(t, q, vdd / 2)
    why50 = ""
    # 1. at most one Q event between two consecutive CK rising edges
    for k in range(ncyc):
        c = sum(1 for x, _ in ev if edges[k] <= x < edges[k + 1])
        if c > 1:
            why50 = f"{c} Q events between CK rising edges {settle + k} and {settle + k + 1}"
            break
    # 3. levels at each window edge against the model at some phase
    levels = [level_at(t, q, ev, x, vdd) for x in edges[:-1]]
    if not why50 and not matches(levels, ref, max_phase):
        why50 = "Q levels differ from the Verilog model at every phase"
    # 2. full swing of every event in the window (and the level before the first one)
    why = why50
    if not why:
        lo, hi = FULL_LO * vdd, FULL_HI * vdd
        idx = [i for i, (x, _) in enumerate(ev) if edges[0] <= x < edges[-1]]
        for j in idx:
            x, s = ev[j]
            nxt = ev[j + 1][0] if j + 1 < len(ev) else t[-1]
            prv = ev[j - 1][0] if j > 0 else t[0]
            seg = [v for tt, v in zip(t, q) if x <= tt <= nxt]
            pre = [v for tt, v in zip(t, q) if prv <= tt <= x]
            if s > 0 and not (seg and max(seg) >= hi):
                why = f"Q rise at {x:.4e} s stops at {max(seg or [0]) / vdd:.0%} of VDD"
            elif s < 0 and not (seg and min(seg) <= lo):
                why = f"Q fall at {x:.4e} s stops at {min(seg or [vdd]) / vdd:.0%} of VDD"
            elif j == idx[0] and s > 0 and not (pre and min(pre) <= lo):
                why = f"Q before its rise at {x:.4e} s is not below 10 % of VDD"
            elif j == idx[0] and s < 0 and not (pre and max(pre) >= hi):
                why = f"Q before its fall at {x:.4e} s is not above 90 % of VDD"
            if why:
                break
    return Verdict(not why, not why50, why, edges, ev, levels)


def delays(t, ck, q, vdd, edges) -> tuple:
    """Mean CK-rising-edge -> Q delay for Q rising and Q falling (VDD/2 to VDD/2): each
    window edge's first Q event before the next edge."""
    rise, fall = [], []
    ev = crossings(t, q, vdd / 2)
    for a, b in zip(edges, edges[1:]):
        for x, s in ev:
            if a <= x < b:
                (rise if s > 0 else fall).append(x - a)
                break
    if not rise or not fall:
        raise BenchError("no Q rise or no Q fall in the window")
    return sum(rise) / len(rise), sum(fall) / len(fall)


def energies(data, vdd, edges) -> tuple:
    """Energy per input cycle from Vdut and from Vclk over the window (J)."""
    t = data["time"]
    a, b = edges[0], edges[-1]
    n = len(edges) - 1
    e_dut = -vdd * integral(t, data["i(vdut)"], a, b) / n
    e_clk = -vdd * integral(t, data["i(vclk)"], a, b) / n
    return e_dut, e_clk


def droop(data, vdd, nets, settle=SETTLE, ncyc=NCYC) -> list:
    """[(drift / VDD, net)] largest first: for each half period between CK crossings in
    the window, from min(1 ns, 10 % of it) after the edge to the next edge, the largest
    |v - v_start| of each net whose window starts within RAIL_BAND of a rail."""
    t, ck = data["time"], data["v(ck)"]
    cr = [x for x, _ in crossings(t, ck, vdd / 2)]
    ups = [x for x, s in crossings(t, ck, vdd / 2) if s > 0]
    if len(ups) <= settle:
        return []
    start = ups[settle]
    cr = [x for x in cr if x >= start][:2 * ncyc + 1]
    out = []
    for n in nets:
        v = data.get(f"v(xdut.{n.lower()})")
        if v is None:
            continue
        worst = 0.0
        for a, b in zip(cr, cr[1:]):
            a = a + min(HOLD_SKIP[0], HOLD_SKIP[1] * (b - a))
            v0 = interp(t, v, a)
            if min(v0, vdd - v0) > RAIL_BAND * vdd:
                continue
            seg = [x for tt, x in zip(t, v) if a <= tt <= b] + [interp(t, v, b)]
            worst = max(worst, max(abs(x - v0) for x in seg) / vdd)
        out.append((worst, n))
    return sorted(out, reverse=True)


# ---------------------------------------------------------------- reference sequence
def model_ties(d: Dut) -> dict:
    """{input port: 0 or 1} of the DUT's inputs the bench holds at a supply (RESET_B high),
    for its Verilog model."""
    return {port: int(net == "vdd") for port, net in d.pins
            if net in ("vdd", "vss") and port not in ("VDD", "VSS")}


def _model_of(d: Dut, model=None):
    """(file, module, ties) of the Verilog model the bench compares `d` with: `model` (file,
    module) in place of the DUT's own where given (a test's stand-in), else the DUT's, else the
    reference divider's; the inputs the bench ties held at the same level."""
    if model:
        return model[0], model[1], model_ties(d)
    if d.model:
        return repo_root() / d.model, d.module, model_ties(d)
    return repo_root() / REF_MODEL, REF_MODULE, {}


def reference(d: Dut) -> list:
    """The Verilog model's Q before each rising edge (NCYC + MAX_PHASE long)."""
    vfile, module, ties = _model_of(d)
    return list(vmodel.q_sequence(vfile, module, NCYC + MAX_PHASE, ties=ties))


def reference_edges(d: Dut, model=None) -> list:
    """The Verilog model's (Q before falling edge k, Q before rising edge k+1) per cycle
    (NCYC + MAX_PHASE long); model: (file, module) in place of the DUT's own."""
    vfile, module, ties = _model_of(d, model)
    return list(vmodel.q_sequence(vfile, module, NCYC + MAX_PHASE, ties=ties, both=True))


def follows_model(p, d: Dut, corner, model=None) -> str:
    """The sign-off's edge check of a run at a rate where Q settles within half a period
    (F_DELAY): Q before every falling and every rising CK edge of the window equals the model
    sampled the same way, at some phase of whole cycles ('' when it does, else why).  Sampled
    before rising edges alone, a divide-by-2 on either clock edge alternates and the "some
    phase" freedom absorbs the half-period shift; the falling-edge samples tell the edges
    apart."""
    data, vdd = p.data, CORNERS[corner][1]
    got = edge_levels(data["time"], data["v(ck)"], data["v(q)"], vdd, p.verdict.edges)
    if got is None:
        return "a window interval without exactly one falling CK edge"
    ref = reference_edges(d, model)
    if any(-1 in r for r in ref):
        return f"the model gives x/z: {ref[:8]}"
    return "" if matches(got, ref) else \
        "Q before the falling and rising CK edges differs from the Verilog model at every phase"


# ---------------------------------------------------------------- capacitance, driver
def pin_cap(cell: str, spice: Path, conn: dict, pin_net: str, outputs=(), corner=CAP_CORNER[0],
            temp=CAP_CORNER[1], freq=CAP_FREQ) -> float:
    """Charge drawn through `pin_net` by a 20 ps rising edge from an ideal source, over the
    rising half period, divided by VDD, mean of two consecutive rising edges (F)."""
    models, vdd = CORNERS[corner]
    T = 1.0 / freq
    inv_sp = netlist(INV)
    lines = [_inst("dut", spice, cell, conn)] + load_lines(outputs, inv_sp)
    k0 = 6
    folder = run_root() / "cap" / cell
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    inc = "" if Path(spice) == Path(inv_sp) else f".include {inv_sp}\n"
    text = (f"* pin capacitance of {cell} ({pin_net}), docs/bench.md\n"
            f".lib {kit.path(kit.MOS_LIB)} {models}\n{inc}.include {spice}\n.temp {temp:g}\n"
            f".option {OPTIONS}\n"
            f"Vdut vdd 0 {vdd:g}\nVld vld 0 {vdd:g}\n"
            f"Vsrc {pin_net} 0 PULSE(0 {vdd:g} {T / 2:.6e} {EDGE:.6e} {EDGE:.6e} "
            f"{T / 2 - EDGE:.6e} {T:.6e})\n" + "\n".join(lines) + "\n"
            f".tran {T / 200:.6e} {(k0 + 2.5) * T:.6e}\n")
    for i, k in enumerate((k0, k0 + 1)):
        a = T / 2 + k * T
        text += f".meas tran q{i} INTEG i(Vsrc) FROM={a:.6e} TO={a + T / 2:.6e}\n"
    text += ".end\n"
    p = ngspice(folder, text)
    (folder / "ngspice.log").write_text(p.stdout + "\n--- stderr\n" + p.stderr)
    vals = [float(m) for m in re.findall(r"^\s*q[01]\s*=\s*(\S+)", p.stdout, re.M)]
    if p.returncode != 0 or len(vals) != 2:
        raise BenchError(f"pin capacitance run failed; see {folder / 'ngspice.log'}")
    return -sum(vals) / 2 / vdd


_CAPS: dict = {}
_CAP_LOCK = threading.Lock()


def caps(d: Dut) -> tuple:
    """(C_CK of the DUT, C_in of cideq_inv_1), F, measured at tt 27 °C (once per process)."""
    with _CAP_LOCK:
        if d.cell not in _CAPS:
            inv_sp = netlist(INV)
            c_inv = _CAPS.get(INV) or pin_cap(INV, inv_sp, {"A": "a", "Y": "y", "VDD": "vdd",
                                                              "VSS": "vss"}, "a")
            _CAPS[INV] = c_inv
            c_ck = pin_cap(d.cell, netlist(d.cell), dict(d.pins), "ck", d.outputs)
            _CAPS[d.cell] = (c_ck, c_inv)
        return _CAPS[d.cell]


def chain_for(c_ck: float, c_inv: float, fanout=FANOUT) -> tuple:
    """Stage sizes (inv_1 copies) from the source to CK: the last stage drives at most
    `fanout` x its input, each earlier stage ceil(m / fanout), at least two stages."""
    m = max(1, math.ceil(c_ck / (fanout * c_inv) - 1e-9))
    stages = [m]
    while stages[0] > 1:
        stages.insert(0, max(1, math.ceil(stages[0] / fanout - 1e-9)))
    if len(stages) < 2:
        stages.insert(0, 1)
    return tuple(stages)


def driver(d: Dut) -> tuple:
    c_ck, c_inv = caps(d)
    return chain_for(c_ck, c_inv)


# ---------------------------------------------------------------- one run, judged
@dataclass
class Point:
    freq: float
    verdict: Verdict
    data: dict


def point(d: Dut, corner, temp, freq, save=(), tag="", step_div=STEP_DIV,
          options=OPTIONS, start="low") -> Point:
    data = simulate(d, driver(d), corner, temp, freq, save, tag, step_div, options, start)
    vdd = CORNERS[corner][1]
    v = judge(data["time"], data["v(ck)"], data["v(q)"], vdd, reference(d))
    return Point(freq, v, data)


# ---------------------------------------------------------------- the figures
def bisect_fmax(ok, lo, hi, steps=STEPS):
    """Fixed-count linear bisection: ok(lo) must hold, ok(hi) must not.  Returns lo."""
    for _ in range(steps):
        mid = (lo + hi) / 2
        if ok(mid):
            lo = mid
        else:
            hi = mid
    return lo, hi


def bisect_fmin(ok, lo, hi, steps=STEPS):
    """Fixed-count geometric bisection downward: ok(hi) must hold, ok(lo) must not.
    Returns (lo, hi): hi is the lowest frequency seen to divide."""
    for _ in range(steps):
        mid = math.sqrt(lo * hi)
        if ok(mid):
            hi = mid
        else:
            lo = mid
    return lo, hi


FMAX_RUNS = 2 + STEPS + 1       # range ends, bisection, confirmation
FMAX50_RUNS = 1 + STEPS + 1
STARTS = ("low", "high")       # fmin: the cell must divide from both
FMIN_RUNS = len(STARTS) * (2 + STEPS) + len(STARTS)   # + the cached runs at the bracket
POINT_RUNS = 2                  # delays at F_DELAY, energy at F_ENERGY


def divides_at(d: Dut, corner, temp, f, criterion="full") -> bool:
    """The fmax searches' test: the bench divides at `f` on `criterion` ("full" or "50")."""
    key = "divides" if criterion == "full" else "divides50"
    return getattr(point(d, corner, temp, f, tag=f"fmax{criterion}").verdict, key)


def fmin_runs(d: Dut, corner, temp, f) -> list:
    """The fmin search's runs at `f`: one Point per start (STARTS), the gate nets saved."""
    nets = gate_nets(netlist(d.cell), d.cell)
    return [point(d, corner, temp, f, save=nets, tag="fmin", start=s,
                  step_div=STEP_DIV_FMIN) for s in STARTS]


def reproduced(ok, f, tol, divides_below=True) -> tuple:
    """Is a figure `f` that a bisection of `ok` found reproduced within `tol`?  Two runs:
    (ok tol inside f, ok tol past f), inside and past on the dividing side and the other
    (fmax divides below its edge: divides_below; fmin above it).  It is reproduced when
    the first holds and the second does not: the edge lies within f (1 +- tol), which is
    what |a new bisection / f - 1| <= tol says, under the bisection's own assumption of
    one edge (STEPS + 3 runs there, two here)."""
    inside, past = (f * (1 - tol), f * (1 + tol)) if divides_below else \
        (f * (1 + tol), f * (1 - tol))
    return ok(inside), ok(past)


def fmax(d: Dut, corner, temp, criterion="full", lo=None) -> dict:
    """Highest toggle rate: {'f': Hz, 'confirmed': bool, 'above': Hz}.  criterion "full" or
    "50"; lo: a frequency known to divide on that criterion (the 50 % search starts from
    the full-swing figure: a full-swing pass is a 50 % pass).  Raises BenchError if it does
    not divide at the bottom of the range or still divides at the top."""
    def ok(f):
        return divides_at(d, corner, temp, f, criterion)

    hi = FMAX_RANGE[1]
    if lo is None:
        lo = FMAX_RANGE[0]
        if not ok(lo):
            raise BenchError(f"{d.cell} does not divide at {lo / 1e9:g} GHz "
                             f"({corner}, {temp:g} C)")
    if ok(hi):
        raise BenchError(f"{d.cell} still divides at {hi / 1e9:g} GHz ({corner}, {temp:g} C)")
    f, _ = bisect_fmax(ok, lo, hi)
    above = f * (1 + CONFIRM)
    return {"f": f, "confirmed": not ok(above), "above": above}


def fmin(d: Dut, corner, temp) -> dict:
    """Lowest toggle rate: {'f': Hz or None (divides at the bottom of the range),
    'below': the highest frequency seen not to divide (the bisection's lower end, 0.22 %
    below f), 'droop': [(drift, schematic net), ...] in that run}.

    "Divides" here must hold from both starts (source low and source high at t = 0): at
    low rates the DC operating point leaves floating nodes at their leakage equilibrium,
    and from one start a cell can fall into a steady mode that does not divide.  The
    bracket is the confirmation: f divides, `below` does not.  (No 1 % run below it: near
    the leakage edge a cell can be marginal, dividing again a little lower, so the figure
    is the lowest rate above every failure seen.)"""
    def runs(f):
        return fmin_runs(d, corner, temp, f)

    def ok(f):
        return all(p.verdict.divides for p in runs(f))

    lo, hi = FMIN_RANGE
    if not ok(hi):
        raise BenchError(f"{d.cell} does not divide at {hi / 1e6:g} MHz ({corner}, {temp:g} C)")
    if ok(lo):
        return {"f": None, "below": lo, "droop": []}
    below, f = bisect_fmin(ok, lo, hi)
    failing = [p for p in runs(below) if not p.verdict.divides]      # cached runs
    names = {}
    cdl = _schematic(d)
    if cdl:
        names = schematic_names(netlist(d.cell), cdl, d.cell)
    nets = gate_nets(netlist(d.cell), d.cell)
    dr = [(x, names.get(n.lower(), n)) for x, n in droop(failing[0].data, CORNERS[corner][1],
                                                        nets)]
    return {"f": f, "below": below, "droop": dr}


def tcq(d: Dut, corner, temp, freq=F_DELAY) -> tuple:
    """(CK->Q rise, CK->Q fall) delays, s, at `freq`."""
    p = point(d, corner, temp, freq, tag="tcq")
    if not p.verdict.divides:
        raise BenchError(f"{d.cell} does not divide at {freq / 1e9:g} GHz for its delays "
                         f"({corner}, {temp:g} C): {p.verdict.why}")
    data = p.data
    return delays(data["time"], data["v(ck)"], data["v(q)"], CORNERS[corner][1],
                  p.verdict.edges)


def energy(d: Dut, corner, temp, freq=F_ENERGY):
    """(E_dut, E_clk) per input cycle, J, at `freq`; None where it does not divide."""
    p = point(d, corner, temp, freq, tag="energy")
    if not p.verdict.divides:
        return None
    return energies(p.data, CORNERS[corner][1], p.verdict.edges)
