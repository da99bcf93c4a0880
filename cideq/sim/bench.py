"""Divide-by-2 bench on ngspice: Q sequence, division check, fmax bisection, energy per cycle.

Bench (bench/div2.sp.tmpl):
  * clock: ideal PULSE 0..VDD, first rising edge at T/2, rise = fall = TR_FRAC*T, CYCLES cycles;
  * load: every DUT output net of the bench -- q, and any other net that is neither ck, vdd
    nor vss (such a net links two DUT ports, e.g. Q_N->D, so one of them is an output) --
    drives one inverter sized as sg13g2_inv_1 (schematic devices) on its own supply;
  * the DUT has its own supply source Vdut, so the energy counts the DUT only (the clock
    source charges the CK pin; that charge is not in the figure);
  * transient step T/STEP_DIV; Q is sampled SAMPLE_BEFORE*T before each rising clock edge,
    threshold VDD/2; the first SETTLE samples are dropped.
Initial state: none is forced.  The divider starts from whatever the operating point gives;
`divides` accepts the model's sequence at any phase offset 0..MAX_PHASE-1.
One ngspice process per run, one thread, each run in its own folder.
"""
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from string import Template

from .. import kit
from . import model as vmodel
from .extract import repo_root, subckt_ports

CYCLES = 24          # input clock cycles per transient
SETTLE = 4           # samples dropped at the start
TR_FRAC = 0.1        # clock rise = fall = TR_FRAC * period
STEP_DIV = 50        # transient step = period / STEP_DIV
SAMPLE_BEFORE = 0.02  # sample Q this fraction of a period before each rising edge
MAX_PHASE = 8        # phase offsets tried against the model
BISECT_STEPS = 12
F_LO = 100e6
F_HI = 20e9
E_FREQ = 4e9

CORNERS = {"tt": ("mos_tt", 27.0, 1.2), "ss": ("mos_ss", 125.0, 1.08)}
TEMPLATE = "bench/div2.sp.tmpl"
REF_MODEL = "bench/div2_ref.v"
REF_MODULE = "cideq_ref_div2"
ROLES = ("ck", "q", "vdd", "vss")


class SimError(RuntimeError):
    pass


class FmaxError(RuntimeError):
    pass


@dataclass
class Run:
    q: list            # Q per input cycle after SETTLE (1, 0)
    energy: float      # supply energy per input cycle over the sampled cycles, J
    folder: Path


def run_root() -> Path:
    return repo_root() / "build" / "run" / "sim"


def parse_pins(pins) -> dict:
    """pins: {port: net} or "PORT=net PORT=net"; nets ck, q, vdd, vss, or any other
    name (an internal net of the bench, e.g. qn for Q_N->D)."""
    if isinstance(pins, str):
        out = {}
        for tok in pins.replace(",", " ").split():
            if "=" not in tok:
                raise SimError(f"pin {tok!r}: expected PORT=net")
            k, v = tok.split("=", 1)
            out[k] = v
        pins = out
    d = {str(k): str(v).lower() for k, v in pins.items()}
    for role in ROLES:
        if role not in d.values():
            raise SimError(f"pins: no port on net {role!r} ({d})")
    return d


def _dut_nets(netlist, subckt, pins):
    ports = subckt_ports(netlist, subckt)
    low = {k.lower(): v for k, v in pins.items()}
    missing = [p for p in ports if p.lower() not in low]
    if missing:
        raise SimError(f"pins: ports {missing} of {subckt} are not connected")
    extra = set(low) - {p.lower() for p in ports}
    if extra:
        raise SimError(f"pins: {sorted(extra)} are not ports of {subckt} ({ports})")
    nets = []
    for p in ports:
        n = low[p.lower()]
        nets.append("0" if n == "vss" else n)
    return " ".join(nets)


def load_nets(pins) -> list:
    """Nets that get one inverter load: q first, then every non-role net."""
    others = sorted({n for n in pins.values() if n not in ROLES})
    return ["q"] + others


def _loads(pins):
    return "\n".join(f"Xld_{n} ld_{n} {n} vdd_ld 0 cideq_load_inv" for n in load_nets(pins))


def deck_text(netlist, subckt, pins, corner, temp, vdd, freq, cycles=CYCLES, settle=SETTLE):
    period = 1.0 / freq
    td = period / 2
    tr = TR_FRAC * period
    meas = []
    for k in range(cycles):
        t = td + (k + 1) * period - SAMPLE_BEFORE * period
        meas.append(f".meas tran q_{k} FIND v(q) AT={t:.6e}")
    meas.append(f".meas tran qsup INTEG i(Vdut) FROM={td + settle * period:.6e} "
                f"TO={td + cycles * period:.6e}")
    tmpl = Template((repo_root() / TEMPLATE).read_text())
    return tmpl.substitute(
        tr_frac=TR_FRAC, cycles=cycles, moslib=kit.path(kit.MOS_LIB), corner=corner,
        dut=Path(netlist).resolve(), temp=f"{temp:g}", vdd=f"{vdd:g}", td=f"{td:.6e}",
        tr=f"{tr:.6e}", pw=f"{period / 2 - tr:.6e}", period=f"{period:.6e}",
        dut_nets=_dut_nets(netlist, subckt, pins), subckt=subckt, loads=_loads(pins),
        step=f"{period / STEP_DIV:.6e}", tstop=f"{td + cycles * period:.6e}",
        measures="\n".join(meas))


def run_folder(label, corner, temp, vdd, freq) -> Path:
    return run_root() / label / f"{corner}_{temp:g}C_{vdd:g}V_{freq / 1e6:.3f}MHz"


def _spiceinit(folder: Path):
    src = kit.path(kit.NGSPICE_INIT).read_text()
    (folder / ".spiceinit").write_text(src.rstrip("\n") + "\nset num_threads=1\n")


_MEAS = re.compile(r"^\s*(q_\d+|qsup)\s*=\s*(\S+)", re.M)


def simulate(netlist, subckt, pins, corner, temp, vdd, freq, label=None,
             cycles=CYCLES, settle=SETTLE) -> Run:
    """One ngspice run; returns Q samples (after settle) and energy per cycle."""
    pins = parse_pins(pins)
    folder = run_folder(label or subckt, corner, temp, vdd, freq)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck_text(netlist, subckt, pins, corner, temp, vdd, freq,
                                              cycles, settle))
    _spiceinit(folder)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.root().parent),
               OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "ngspice.log").write_text(p.stdout + "\n--- stderr\n" + p.stderr)
    vals = {}
    for name, v in _MEAS.findall(p.stdout):
        try:
            vals[name] = float(v)
        except ValueError:
            pass
    need = [f"q_{k}" for k in range(cycles)] + ["qsup"]
    if p.returncode != 0 or any(n not in vals for n in need):
        why = re.search(r"^.*(?:Timestep too small|[Ee]rror).*$", p.stdout + p.stderr, re.M)
        raise SimError(f"ngspice failed (rc {p.returncode}"
                       f"{': ' + why.group(0).strip() if why else ''}); "
                       f"see {folder / 'ngspice.log'}")
    q = [1 if vals[f"q_{k}"] > vdd / 2 else 0 for k in range(settle, cycles)]
    energy = -vdd * vals["qsup"] / (cycles - settle)
    return Run(q, energy, folder)


def q_sequence(netlist, subckt, pins, corner, temp, vdd, freq, label=None) -> list:
    """Q once per input cycle, sampled just before each rising clock edge (VDD/2),
    after SETTLE cycles."""
    return simulate(netlist, subckt, pins, corner, temp, vdd, freq, label).q


def matches(q, ref, max_phase=MAX_PHASE) -> bool:
    """q equals ref[s:s+len(q)] for some phase s < max_phase (unknown initial state)."""
    n = len(q)
    return any(ref[s:s + n] == q for s in range(max_phase) if len(ref) >= s + n)


def default_model(subckt):
    """The cell's Verilog model and module name: cells/<name>/<name>.v or cells/*/<name>.v
    for name = subckt or subckt without its "cideq_" prefix; module = subckt if the file
    declares it, else the file stem.  No model: the generic divide-by-2 reference."""
    cells = repo_root() / "cells"
    names = [subckt] + ([subckt[len("cideq_"):]] if subckt.startswith("cideq_") else [])
    cands = [cells / n / f"{n}.v" for n in names] + \
        sorted(v for n in names for v in cells.glob(f"*/{n}.v"))
    for v in cands:
        if v.is_file():
            mods = re.findall(r"^\s*module\s+(\w+)", v.read_text(), re.M)
            return v, (subckt if subckt in mods else v.stem)
    return repo_root() / REF_MODEL, REF_MODULE


def reference(model=None, module=None, cycles=CYCLES, settle=SETTLE) -> list:
    """The Verilog model's Q per input cycle from `settle`, MAX_PHASE cycles longer.
    model=None: the generic reference bench/div2_ref.v; module defaults to the file stem."""
    if model is None:
        model, module = repo_root() / REF_MODEL, REF_MODULE
    model = Path(model)
    seq = vmodel.q_sequence(model, module or model.stem, cycles + MAX_PHASE)
    return seq[settle:]


def divides(netlist, subckt, pins, corner, temp, vdd, freq, model=None, module=None,
            label=None) -> bool:
    """Does the DUT reproduce the Verilog model's Q sequence (any initial phase)?"""
    ref = reference(model, module)
    return matches(q_sequence(netlist, subckt, pins, corner, temp, vdd, freq, label), ref)


def fmax(netlist, subckt, pins, corner, temp, vdd, f_lo=F_LO, f_hi=F_HI, steps=BISECT_STEPS,
         model=None, module=None, label=None) -> float:
    """Highest clock frequency that still divides: `steps` bisection steps in [f_lo, f_hi].

    Raises FmaxError if it does not divide at f_lo; returns f_hi if it divides there."""
    ref = reference(model, module)

    def ok(f):
        return matches(q_sequence(netlist, subckt, pins, corner, temp, vdd, f, label), ref)

    if not ok(f_lo):
        raise FmaxError(f"{subckt} does not divide at f_lo={f_lo:g} Hz ({corner}, {temp:g} C)")
    if ok(f_hi):
        return f_hi
    lo, hi = f_lo, f_hi
    for _ in range(steps):
        mid = (lo + hi) / 2
        if ok(mid):
            lo = mid
        else:
            hi = mid
    return lo


def energy_per_cycle(netlist, subckt, pins, corner, temp, vdd, freq=E_FREQ, model=None,
                     module=None, label=None):
    """Energy drawn from Vdut per input cycle (J), integrated over CYCLES-SETTLE whole
    cycles (rising edge to rising edge) after settling.  Returns (energy, divides)."""
    r = simulate(netlist, subckt, pins, corner, temp, vdd, freq, label)
    return r.energy, matches(r.q, reference(model, module))


def parallel(calls, workers=2):
    """Run [(fn, args, kwargs), ...] with `workers` threads (each run is one ngspice).
    Returns the results in order; an exception is returned in place of its result."""
    def one(c):
        fn, args, kw = c if len(c) == 3 else (c[0], c[1], {})
        try:
            return fn(*args, **kw)
        except Exception as e:  # noqa: BLE001 - reported to the caller
            return e
    with ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
        return list(ex.map(one, calls))
