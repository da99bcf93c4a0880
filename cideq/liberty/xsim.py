"""Independent cross-check of a cideq Liberty file by simulation, at the file's corner.

    python -m cideq.liberty.xsim LIBFILE [--jobs N] [--corner tt|ss|ff] [--run-dir D]

prints one line per comparison, ``cell pin entry point: lib X sim Y tol Z ok|FAIL``
(Liberty units: ns, pF, pJ, pW), exits 1 on any FAIL, 2 with one line on bad input
(no or unreadable file, no corner, a netlist with a floating transistor body, no kit).

A separately written bench: no simulation or measurement code of cideq.liberty.char.
From the project it uses the kit paths (cideq.kit), the Magic extraction
(cideq.sim.extract.magic_extract) and the Liberty reader (cideq.liberty.write).

Corner: --corner, else the file name's kit-style tag (typ_1p20V_27C, slow_1p08V_125C,
fast_1p32V_m40C).  The bench simulates at that corner and compares the header with
it (comment ``corner=``, nom_voltage, nom_temperature, operating_conditions, library
name): an ss file renamed to the ff name fails on the header and on the values.

Cells (BENCH_CELLS): cideq_inv_1, the buffers cideq_buf_1, cideq_buf_4 and cideq_buf_16
(A -> Y, the inverter's bench and points), the dividers cideq_tspc_div2 and
cideq_tspc_div2_2, the divider with an active-low clear cideq_msr_div2 (kind div2r:
the divider's entries with RESET_B held high by its own source, and the reset entries
below), the ties cideq_tiehi (HI) and cideq_tielo (LO).  A timed cell of the file that
is not among them fails ("no bench").

Netlists: Magic extraction of build/<cell>.gds.  Every transistor must carry
pre_layout=0 and have its body on VSS (NMOS) or VDD (PMOS); a floating body (a
tapless cell extracted without its substrate / NWell tie) makes the bench refuse.

Stimulus: every DUT input is driven by a PWL ramp through an extracted cideq_inv_1
(own supply; cideq_buf_16: four in parallel, DRIVERS); a capacitor Cslow on the
inverter output shapes the edge, a 0 V source between inverter and pin gives the pin
current.  The DUT has its own supply; its
output carries a capacitor or four extracted cideq_inv_1 inputs (FO4, own supply).
A tie has no input: its bench is a power-up (every supply ramps from 0 in 1 ns, then
holds 20 us), one copy with its output open (its supply power: the leakage), one
driving FO4 (own supplies).  ngspice: Gear, reltol 1e-4, trtol 1, maximum step 20 ps
(leakage and ties: reltol 1e-5, 20 ns), one thread, one folder per run.

Measurement: thresholds from the header (input/output_threshold_pct_*,
slew_lower/upper_threshold_pct_*, slew_derate_from_library: table slew = measured
slew / derate).  Tables are looked up at the pin's measured slew and the attached
load (linear in each index, bilinear in two, linear beyond the ends).

Points.  "fast": a 30 ps source ramp, no Cslow, load 0.9 x the table's largest.
"slow": Cslow set by secant (<= 4 runs; a combinational cell's fall starts from its
rise's runs, each of which has both edges) so the edge under test has the table's
largest slew (a divider: the largest up to 0.7 ns; its last slew is its CK
max_transition), load 1.5 x the table's smallest (a divider: its second-largest).
A ramp-made table describes a real edge where the output does not move during the
edge's slow tail: measured against char's ramp at the same slew and load, a real
edge read up to 12 % (delay) and 37 % (transition) off at the (fast, light) and
(slow, heavy) corners of the inverter's table; a TSPC's light-load Q edge follows the
CK edge's shape (+18 % on Q's transition at ss, 0.33 ns, 1.5 fF; +1 % at 65 fF).
cideq_buf_4 at the fast point: cell_rise reads 4.3-4.8 % and cell_fall 3.3-3.6 %
slower with the real edge than the table, which char's ramp at the measured slew and
load reproduces within 0.1 %: its first stage (5.7 fF of input) switches in the
edge's tail.  Inside the 5 % tolerance, with little room (0.96 of it at tt and ss).

Entries and tolerances (|lib - sim| <= tolerance unless a bracket is named):

* timing_sense, timing_type: equal to what the simulation shows (which input edge
  moves the output which way; whether the output moves on CK fall).
* function of a tie's output ("1" / "0"): the level the output reaches at the end of
  the hold, open and driving FO4, within 1 % of VDD of it.
* cell_rise, cell_fall: max(5 %, 2 ps); rise_transition, fall_transition:
  max(5 %, 4 ps) (a divider's 20-45 ps light-load transitions read 2-4 ps slower with
  a real 0.33 ns CK edge than with the ramp).
* rise/fall_capacitance, capacitance: 10 % (charge into the pin over the edge / VDD;
  for CK the mean over a Q period), at both points.
* internal_power: max(20 %, 0.1 fJ).  Liberty: the energy of an output transition
  beyond the load's, which OpenSTA adds as 1/2 C VDD^2 per transition of switching
  power.  Bench: DUT supply energy over the window of the causing input edge, minus
  C_load VDD^2 when the output rises (that half draws the load's whole C VDD^2 from
  VDD), against the output's rise/fall_power plus the input pin's own rise/fall_power;
  an input edge that moves no output (CK fall) against the input pin's power alone.
* leakage_power per `when`, cell_leakage_power (mean of the states): 25 %.  The floor
  of the DUT supply power in each state: the smallest 0.1 us running mean from 0.1 us
  after entering it to 1 ns before its end (LEAK_GUARD: a window reaching the next
  edge's first time step read a static cideq_msr_div2 state 19 % low); the file's value
  against the median of the state's holds (leak_run: the inverter and buffers toggle
  every 2 us, each state held four times after a settling cycle; a divider's held
  phases follow brisk ones; a div2r then holds its two reset states likewise).  A static
  state's floor is its DC value; a TSPC state with a floating node has none (its
  current decays, then rises as the node droops: at ss 125 C the CK&Q state of
  cideq_tspc_div2 turns into a 2 uW crowbar within 2 us).  A tie: its one state, the
  floor over 20 us after power-up (each leakage_power whose `when` holds at its
  output level, and cell_leakage_power): 2 us after power-up its diode-connected gate
  node is still sinking (a logarithmic decay whose displacement current reaches the
  supply) and the floor reads 1.1-4.7x the state's DC value; after 20 us within 1 %.

Bounds (min_period, the min_pulse_widths, CK max_transition, recovery, removal) are not
searched for: each is checked at the two ends of its bracket, where the file's value
puts them.  At the pass end the cell must do what the bound promises (divide, clear,
toggle Q, hold Q low), at the fail end (0.7 x, 2.5 x, the value less the tolerance) it
must not.  An end is decided by a probe, one run of the bound's bench whose knob (a
period, a Cslow, a source offset or width) is aimed so that its position measured at
the pins lies on the end's far side, at most a window beyond it (a period: exactly at
it; a CK pulse width 0.5 %, RESET_B's 1 %, a CK slew 3 %, a release 1 ps).  The benches
are monotone, as a bisection assumes too: a probe that passes at a position at least as
hard as the end's (a shorter period or pulse, a slower edge, a release nearer the CK
edge) decides the end passing, one that fails at a position at most as hard or within
the window decides it failing; the nearest such probe of the bench's family (cell,
corner, drive; the knob free) decides.  An end no probe decides yet is probed, the knob
aimed from the nearest probe (by the bench's slope, a Cslow by secant), at most 4
times; one still undecided FAILs ("beyond the window").  A line names the end (point),
its position (lib) and the deciding probe's position and what the cell did there (sim):
"does_not_divide" under a pass end is the cell failing there.

* min_period (CK): trains of CK with 50 % duty at the pin (the source's duty set from a
  1 ns train), Q FO4, judged over 32 rising edges after 8: "divides" = one Q crossing of
  VDD/2 per CK interval, alternating, with full swing (90 % / 10 %) between crossings.
  ok when a train of period min_period divides and one of 0.7 x min_period does not.
* min_pulse_width (CK rise/fall_constraint), on the same trains, at the fast slew (the
  table looked up at the 1 ns train's CK rise / fall slew): a train whose widest high
  (low) phase at the pin is the table's value divides, and one whose narrowest phase is
  0.7 x it does not (a train is placed by its period).  0.7, not 0.8: char's
  value is 1.1 x half the shortest period of a ramp train; a real edge of the same
  20-80 % slew divides with up to 12 % narrower pulses (ss, 0.044 ns), which leaves
  0.80 x the table.  The table's other slews are the ramp's geometric limit (a pulse
  as long as its edge), not the cell's: a real edge divides there as a runt.
* max_transition (CK): it divides at a 10 ns period (4 + 16 edges) with CK rises of
  max_transition and not with rises of 2.5 x it (2 x its 1.25 margin).  A probe is a
  Cslow (30 ps source ramp) whose CK rise (20-80 %) is measured at a 40 ns period (two
  rises after one cycle; the run ends with them); only a Cslow whose slew decides the
  end is run at 10 ns.  The static div2r is tried with the slowest drive (1 pF) first:
  where it divides there too it has no failing edge, and 2.5 x max_transition must
  reach the edge that fills the half period (20-80 % of 5 ns, 3 ns).
  Other input pins: max_transition <= the largest index_1 of the cell's tables.
* max_capacitance (outputs): the slower output transition at that load, with an input
  edge of the output_slew_limit stated in the library comment, within 15 % of the
  limit (load ladder at the table's loads, linear in C; the inverter reads 10 % slow
  there, where its input edge and output transition overlap).  The stated limit:
  within 1 % of the CK slew at which the file's min_pulse_width reaches its
  min_period (the smallest over the dividers).

Reset entries of a div2r (cideq_msr_div2; RESET_B and CK each through their own
extracted cideq_inv_1, both pins low at the start: the cell starts in reset):

* clear arc (Q's timing related to RESET_B): timing_sense and timing_type from what
  RESET_B's edges do to Q (falls as RESET_B falls, nothing as it rises: positive_unate,
  clear); cell_fall / fall_transition against the slower of two runs, CK high and CK
  low, at a fast point (30 ps ramp, 0.9 x the largest load) and a slow one (RESET_B's
  fall calibrated to the table's largest slew, the second-largest load as a divider's):
  max(5 %, 2 ps), max(5 %, 4 ps).  RESET_B's rise/fall_capacitance and capacitance
  from the same runs (CK low): 10 %.
* recovery_rising / removal_rising (RESET_B's rise_constraint against CK's rise), Q on
  FO4, at three points: fast (both 30 ps), slow (RESET_B's rise calibrated to the clear
  table's largest slew), ckslow (CK's rise calibrated to the recovery table's largest
  CK slew).  A reference release (RESET_B's source well ahead of CK's) gives the pins'
  slews, at which the file's table is looked up (lib), and Q's CK->Q time.  Recovery: a
  release lib ahead of the CK edge at the pins still toggles Q (Q at 90 % of VDD within
  1.10 x the reference's CK->Q time) and one lib - tol ahead does not; removal: a
  release lib after the CK edge leaves Q below 10 % of VDD to the run's end and one
  lib - tol after does not; tol = 20 ps + 5 % of the two slews (the file's value lies
  in [sim, sim + tol] of the boundary).  A probe is the release's offset at the
  sources.  Their timing_type must be recovery_rising / removal_rising (the edge that
  toggles Q is CK's rise).
* min_pulse_width (RESET_B, fall_constraint): a RESET_B low pulse at the pin of the
  table's value (looked up at the pin's fall slew in a 1.5 ns reference pulse, CK high)
  clears Q (below 10 % of VDD, staying there) with CK high and with CK low, and one of
  0.7 x it fails to clear in one of them.  A probe is the pulse width at the source.
* max_transition (RESET_B): <= the largest index_1 of its clear arc's table.

Simulations depend on the corner, the cells and, each as it needs, a table's index
values, the stated output_slew_limit or a bound's value; `simulate` memoizes them per
process, keyed by what each simulates (an ss file checked at ff reuses the ff file's
runs where its indices are the same), and the bounds' probes stay with their families,
so a damaged copy of a file is compared again simulating only an end that no probe so
far decides.  Measurements of a run are cached with it.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kit
from ..sim.extract import logical_lines, magic_extract, subckt_elements, subckt_ports
from .write import Group, ParseError, numbers, read, table

REPO = Path(__file__).resolve().parents[2]
RUN_ROOT = REPO / "build" / "run" / "xsim"


class XsimError(RuntimeError):
    """Bad input: the bench refuses (CLI exit 2, one line)."""


# ------------------------------------------------------------------ corners --

@dataclass(frozen=True)
class Corner:
    key: str
    models: str
    vdd: float
    temp: float
    tag: str            # file-name tag, as the kit names its corners


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.20, 27.0, "typ_1p20V_27C"),
    "ss": Corner("ss", "mos_ss", 1.08, 125.0, "slow_1p08V_125C"),
    "ff": Corner("ff", "mos_ff", 1.32, -40.0, "fast_1p32V_m40C"),
}


def expected_corner(path, key=None) -> Corner:
    """--corner if given, else the corner named by the file name's tag."""
    if key:
        if key not in CORNERS:
            raise XsimError(f"unknown corner {key!r} (known: {', '.join(CORNERS)})")
        return CORNERS[key]
    name = Path(path).name
    hits = [c for c in CORNERS.values() if c.tag in name]
    if len(hits) != 1:
        raise XsimError(f"{name}: the file name names no corner "
                        f"({' / '.join(c.tag for c in CORNERS.values())}); pass --corner")
    return hits[0]


# ---------------------------------------------------------------- netlists --

BENCH_CELLS = {"cideq_inv_1": ("inv_1", "inv"),
               "cideq_buf_1": ("buf_1", "buf"),
               "cideq_buf_4": ("buf_4", "buf"),
               "cideq_buf_16": ("buf_16", "buf"),
               "cideq_tspc_div2": ("tspc_div2", "div2"),
               "cideq_tspc_div2_2": ("tspc_div2_2", "div2"),
               "cideq_msr_div2": ("msr_div2", "div2r"),
               "cideq_tiehi": ("tiehi", "tie"),
               "cideq_tielo": ("tielo", "tie")}
PINS = {"inv": ("A", "Y"), "buf": ("A", "Y"), "div2": ("CK", "Q"), "div2r": ("CK", "Q")}
COMB = ("inv", "buf")           # combinational: the pin rises, then falls
DIVS = ("div2", "div2r")        # dividers; div2r: with an active-low clear RESET_B
RESET = "RESET_B"
CLEAR = "RESET_B->Q"            # the clear arc's lines name the arc in the pin column
TIES = {"cideq_tiehi": "HI", "cideq_tielo": "LO"}     # a tie cell's output pin
DRIVER = "cideq_inv_1"
# extracted cideq_inv_1 in parallel driving a cell's input (default 1): cideq_buf_16's
# 11 fF input on one read 7.4 % (rise) and 5.3 % (fall) slower than the ramp-made table at
# the fast point (tt, 0.65 pF; 14 % at 0.16 pF), a weak driver's edge bending where the
# first stage switches; four (an FO3 drive for it) read 3.3 % and 1.9 %
DRIVERS = {"cideq_buf_16": 4}
MOS = {"sg13_lv_nmos": "VSS", "sg13_lv_pmos": "VDD"}


@dataclass
class Netlist:
    cell: str
    path: Path
    ports: list


def check_netlist(path, cell) -> Netlist:
    """The netlist the bench simulates: every transistor's body on the supply port of
    its type (NMOS VSS, PMOS VDD) and pre_layout=0 on it; else XsimError, one line."""
    path = Path(path)
    try:
        ports = subckt_ports(path, cell)
    except Exception as e:  # noqa: BLE001 - ExtractError, OSError: one line
        raise XsimError(f"{path}: {e}") from None
    for need in ("VDD", "VSS"):
        if need not in ports:
            raise XsimError(f"{path}: .subckt {cell} has no {need} port")
    n = 0
    for name, nets, model in subckt_elements(path, cell):
        m = model.lower()
        if m not in MOS:
            continue
        n += 1
        if len(nets) != 4:
            raise XsimError(f"{path}: {cell} device {name} has {len(nets)} terminals, not 4")
        if nets[3] != MOS[m]:
            raise XsimError(f"{path}: {cell} device {name} ({m}) has its body on net "
                            f"{nets[3]}, not {MOS[m]}: floating body, refusing to simulate")
    if n == 0:
        raise XsimError(f"{path}: {cell} has no sg13_lv transistors")
    for line in logical_lines(path.read_text()):
        t = line.split()
        if (t and t[0][:1].upper() in "XM" and any(x.lower() in MOS for x in t)
                and "pre_layout=0" not in line.lower()):
            raise XsimError(f"{path}: {cell} device {t[0]} has no pre_layout=0 (the model "
                            f"would add its own overlap caps to the extracted ones)")
    return Netlist(cell, path.resolve(), ports)


def extract_cell(cell, run_root, gds_dir=None, tie=True) -> Netlist:
    """Magic extraction of build/<short>.gds (cideq.sim.extract.magic_extract:
    coupling caps, pre_layout=0, a tapless cell's NWell tied to VDD and substrate
    to VSS; tie=False leaves them floating, which check_netlist refuses)."""
    short = BENCH_CELLS[cell][0]
    gds = Path(gds_dir or REPO / "build") / f"{short}.gds"
    if not gds.is_file():
        raise XsimError(f"no GDS {gds}: draw the cells first (cideq draw --template tall cells/)")
    kw = {} if tie else {"tie_wells": None, "tie_substrate": None}
    try:
        p = magic_extract(gds, cell, Path(run_root) / "netlist" / cell, **kw)
    except kit.NoKit:
        raise
    except Exception as e:  # noqa: BLE001 - ExtractError: one line
        raise XsimError(f"extraction of {cell} failed: {e}") from None
    return check_netlist(p, cell)


# ----------------------------------------------------------------- ngspice --

OPTIONS = "method=gear reltol=1e-4 trtol=1"
MAXSTEP = 20e-12
RETRIES = (1.0, 0.5, 0.25)      # maximum-step factors tried on "timestep too small"
COUNT = {"runs": 0, "retries": 0, "seconds": 0.0}
_LOCK = threading.Lock()


def read_raw(path) -> dict:
    """ngspice binary rawfile (real, one plot) -> {vector name: array}."""
    data = Path(path).read_bytes()
    k = data.find(b"Binary:\n")
    if k < 0:
        raise RuntimeError(f"{path}: not a binary rawfile")
    lines = data[:k].decode(errors="replace").splitlines()
    nv = npts = None
    names = []
    for i, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            nv = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [v.split()[1].lower() for v in lines[i + 1:i + 1 + nv]]
    arr = np.frombuffer(data, dtype="<f8", count=nv * npts, offset=k + 8).reshape(npts, nv)
    return {n: arr[:, j].copy() for j, n in enumerate(names)}


class Deck:
    """One transient: netlists included, instances connected by port name."""

    def __init__(self, corner: Corner, title: str):
        self.corner, self.title = corner, title
        self.includes, self.lines = [], []
        self.options = OPTIONS

    def inst(self, name, nl: Netlist, conn: dict):
        if nl.path not in self.includes:
            self.includes.append(nl.path)
        missing = [p for p in nl.ports if p not in conn]
        if missing:
            raise XsimError(f"{nl.cell}: ports {missing} not connected by the bench")
        self.lines.append(f"X{name} {' '.join(conn[p] for p in nl.ports)} {nl.cell}")

    def add(self, line):
        self.lines.append(line)

    def text(self, tstop, maxstep, saves) -> str:
        c = self.corner
        return "\n".join(
            [f"* cideq xsim: {self.title}",
             f".lib '{kit.path(kit.MOS_LIB)}' {c.models}",
             f".temp {c.temp:g}",
             f".option {self.options}"]
            + [f".include '{p}'" for p in self.includes]
            + self.lines
            + [".save " + " ".join(saves),
               f".tran {maxstep:.4e} {tstop:.9e} 0 {maxstep:.4e}",
               ".end", ""])


def run(deck: Deck, folder, tstop, maxstep, saves) -> dict:
    """One ngspice (one thread) in `folder` (emptied first); the saved vectors."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    init = kit.path(kit.NGSPICE_INIT).read_text()
    (folder / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = ""
    for k, f in enumerate(RETRIES):
        (folder / "deck.cir").write_text(deck.text(tstop, maxstep * f, saves))
        t0 = time.time()
        p = subprocess.run(["ngspice", "-b", "-r", "out.raw", "deck.cir"], cwd=folder,
                           env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        log = p.stdout + p.stderr
        (folder / "ngspice.log").write_text(log)
        with _LOCK:
            COUNT["runs"] += 1
            COUNT["retries"] += k > 0
            COUNT["seconds"] += time.time() - t0
        raw = folder / "out.raw"
        if p.returncode == 0 and raw.is_file():
            w = read_raw(raw)
            raw.unlink()
            if w["time"][-1] < tstop * (1 - 1e-6):
                raise RuntimeError(f"ngspice stopped at {w['time'][-1]:.4e} s in {folder}")
            return w
        if "too small" not in log.lower():
            break
    why = [x for x in log.splitlines() if re.search(r"error|too small", x, re.I)][:1]
    raise RuntimeError(f"ngspice failed in {folder}: {' '.join(why) or log[-300:]}")


def pwl(edges, vdd, ramp, start_high=False) -> str:
    """PWL text of a digital waveform: `edges` are the 50 % times of alternate
    transitions (the first leaves the start level), each a linear 0-100 % ramp of
    `ramp` s; ramps that overlap add (a pulse narrower than `ramp` is a runt)."""
    sign = -1.0 if start_high else 1.0
    ramps = [(c - ramp / 2, sign * (-1) ** k) for k, c in enumerate(edges)]
    pts = sorted({0.0} | {max(0.0, a) for a, _ in ramps} | {a + ramp for a, _ in ramps})
    v0 = vdd if start_high else 0.0

    def at(t):
        return v0 + vdd * sum(s * min(1.0, max(0.0, (t - a) / ramp)) for a, s in ramps)
    return "PWL(" + " ".join(f"{t:.6e} {min(vdd, max(0.0, at(t))):.6g}" for t in pts) + ")"


# ------------------------------------------------------------------- bench --

@dataclass(frozen=True)
class Drive:
    """The stimulus at a DUT input: a source ramp (0-100 %, s) into an extracted
    cideq_inv_1 (own supply Vdrv) whose output carries `cslow` (F) to ground and
    reaches the pin through a 0 V sense source (Vsns)."""
    ramp: float
    cslow: float = 0.0


FAST = Drive(30e-12)
SAVES = ["v(pin)", "v(out)", "i(vdut)", "i(vsns)"]


def bench(corner, nets: dict, cell, drive: Drive, pin_edges, load=0.0, fo=0,
          title="", rb="") -> Deck:
    """source -> inv_1 -> [Cslow] -> Vsns -> DUT input; DUT output -> `load` (F) and
    `fo` extracted cideq_inv_1 inputs (own supply Vld).  pin_edges: 50 % times of
    the intended pin transitions; the pin starts low.  A div2r's RESET_B (node rb) comes
    from its own source: VDD, or the waveform `rb`."""
    vdd = corner.vdd
    inp, out = PINS[BENCH_CELLS[cell][1]]
    d = Deck(corner, title or cell)
    d.add(f"Vdrv vdrv 0 {vdd:g}")
    d.add(f"Vdut vdut 0 {vdd:g}")
    d.add(f"Vsrc src 0 {pwl(pin_edges, vdd, drive.ramp, start_high=True)}")
    for k in range(DRIVERS.get(cell, 1)):
        d.inst(f"drv{k or ''}", nets[DRIVER], {"A": "src", "Y": "drv", "VDD": "vdrv",
                                               "VSS": "0"})
    if drive.cslow:
        d.add(f"Cslow drv 0 {drive.cslow:.6e}")
    d.add("Vsns drv pin 0")
    conn = {inp: "pin", out: "out", "VDD": "vdut", "VSS": "0"}
    if BENCH_CELLS[cell][1] == "div2r":
        conn[RESET] = "rb"
        d.add(f"Vrb rb 0 {rb or f'{vdd:g}'}")
    d.inst("dut", nets[cell], conn)
    if load:
        d.add(f"Cload out 0 {load:.6e}")
    if fo:
        d.add(f"Vld vld 0 {vdd:g}")
        for k in range(fo):
            d.inst(f"ld{k}", nets[DRIVER], {"A": "out", "Y": f"ldo{k}", "VDD": "vld",
                                            "VSS": "0"})
    return d


# ------------------------------------------------------------- measurement --

@dataclass(frozen=True)
class Thresholds:
    """Delay and slew thresholds (fractions of VDD) and slew derate, from the header."""
    in_rise: float
    in_fall: float
    out_rise: float
    out_fall: float
    lo_rise: float
    hi_rise: float
    lo_fall: float
    hi_fall: float
    derate: float

    @classmethod
    def of(cls, lib: Group) -> "Thresholds":
        def pct(name):
            v = lib.get(name)
            if v is None:
                raise XsimError(f"library header has no {name}")
            try:
                x = float(v) / 100
            except ValueError:
                raise XsimError(f"library header {name} : {v} is not a number") from None
            if not 0 < x < 1:
                raise XsimError(f"library header {name} : {v} is not a percentage in (0, 100)")
            return x
        der = lib.get("slew_derate_from_library")
        der = 1.0 if der is None else float(der)
        if not 0 < der <= 1:
            raise XsimError(f"slew_derate_from_library : {der} is not in (0, 1]")
        th = cls(pct("input_threshold_pct_rise"), pct("input_threshold_pct_fall"),
                 pct("output_threshold_pct_rise"), pct("output_threshold_pct_fall"),
                 pct("slew_lower_threshold_pct_rise"), pct("slew_upper_threshold_pct_rise"),
                 pct("slew_lower_threshold_pct_fall"), pct("slew_upper_threshold_pct_fall"),
                 der)
        if not (th.lo_rise < th.hi_rise and th.lo_fall < th.hi_fall):
            raise XsimError("library header: a slew lower threshold is not below the upper one")
        return th


def crossing(t, v, level, after, rising, before=None):
    """First time in [after, before] at which v crosses `level` upward (rising) or
    downward; None if it does not."""
    i0 = max(1, int(np.searchsorted(t, after)))
    i1 = len(t) if before is None else min(len(t), int(np.searchsorted(t, before)) + 1)
    a, b = v[i0 - 1:i1 - 1] - level, v[i0:i1] - level
    hit = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    for h in hit[:2]:       # the first may lie just before `after` in its time step
        j = i0 + int(h)
        x = t[j - 1] + (level - v[j - 1]) * (t[j] - t[j - 1]) / (v[j] - v[j - 1])
        if x >= after:
            return float(x) if before is None or x <= before else None
    return None


def last_crossing(t, v, level, a, b, rising):
    """Last crossing of `level` in [a, b] (direction as in crossing)."""
    i0, i1 = max(1, int(np.searchsorted(t, a))), min(len(t), int(np.searchsorted(t, b)) + 1)
    s, e = v[i0 - 1:i1 - 1] - level, v[i0:i1] - level
    hit = np.nonzero((s < 0) & (e >= 0))[0] if rising else np.nonzero((s > 0) & (e <= 0))[0]
    if not len(hit):
        return None
    j = i0 + int(hit[-1])
    return float(t[j - 1] + (level - v[j - 1]) * (t[j] - t[j - 1]) / (v[j] - v[j - 1]))


def level_at(t, v, x) -> float:
    return float(np.interp(x, t, v))


def integrate(t, y, a, b) -> float:
    """Trapezoid integral of y over [a, b] (the samples inside plus both ends)."""
    i0, i1 = int(np.searchsorted(t, a, "right")), int(np.searchsorted(t, b, "left"))
    xs = np.concatenate(([a], t[i0:i1], [b]))
    ys = np.concatenate(([level_at(t, y, a)], y[i0:i1], [level_at(t, y, b)]))
    return float(np.sum((xs[1:] - xs[:-1]) * (ys[1:] + ys[:-1]) / 2))


@dataclass
class Edge:
    """One transition: time at its delay threshold (s), library slew (s, nan when
    the waveform does not pass both slew thresholds)."""
    rising: bool
    t: float
    slew: float


def edge(t, v, vdd, a, b, th: Thresholds, role: str) -> Edge | None:
    """The first transition of v in [a, b] through its delay threshold (role 'in' or
    'out' picks input/output_threshold_pct_*); None if there is none."""
    hits = []
    for rising in (True, False):
        d = {("in", True): th.in_rise, ("in", False): th.in_fall,
             ("out", True): th.out_rise, ("out", False): th.out_fall}[(role, rising)]
        x = crossing(t, v, d * vdd, a, rising, b)
        if x is not None:
            hits.append((x, rising))
    if not hits:
        return None
    x, rising = min(hits)
    lo, hi = (th.lo_rise, th.hi_rise) if rising else (th.lo_fall, th.hi_fall)
    first, second = (lo, hi) if rising else (hi, lo)
    ta = last_crossing(t, v, first * vdd, a, x, rising)
    tb = crossing(t, v, second * vdd, x, rising, b)
    if ta is None or tb is None:
        return Edge(rising, x, math.nan)
    return Edge(rising, x, (tb - ta) / th.derate)


def phases(t, v, vdd, th: Thresholds, a, b) -> tuple[list, list]:
    """Widths of the high and of the low phases of v lying wholly in [a, b], between
    its input-threshold crossings (rise: input_threshold_pct_rise, fall: _fall)."""
    ups, dns, x = [], [], a
    while (u := crossing(t, v, th.in_rise * vdd, x, True, b)) is not None:
        ups.append(u)
        x = u + 1e-15
    x = a
    while (d := crossing(t, v, th.in_fall * vdd, x, False, b)) is not None:
        dns.append(d)
        x = d + 1e-15
    high = [min(d for d in dns if d > u) - u for u in ups if any(d > u for d in dns)]
    low = [min(u for u in ups if u > d) - d for d in dns if any(u > d for u in ups)]
    return high, low


def cached(obj, key, fn):
    """fn() kept on `obj` (a Run or a Release, its `cache`) under `key`: a measurement of a
    memoized run is made once per process, not again for every damaged copy compared."""
    if key not in obj.cache:
        obj.cache[key] = fn()
    return obj.cache[key]


def _mean_slews(r, th: Thresholds) -> tuple[float, float]:
    """Mean 20-80 % (header) rise and fall slews of the pin over a clock run's window, ns."""
    return cached(r, ("slews", th), lambda: _measure_slews(r, th))


def _measure_slews(r, th: Thresholds) -> tuple[float, float]:
    t, pin, vdd = r.w["time"], r.w["v(pin)"], r.vdd
    a, b = r.windows[0][0], r.windows[-1][0]
    rs, fs, x = [], [], a
    while (e := edge(t, pin, vdd, x, b, th, "in")) is not None:
        (rs if e.rising else fs).append(e.slew)
        x = e.t + 1e-15
    good = lambda v: [y for y in v if math.isfinite(y)]  # noqa: E731
    return (float(np.mean(good(rs))) * 1e9 if good(rs) else math.nan,
            float(np.mean(good(fs))) * 1e9 if good(fs) else math.nan)


def _window_phases(r, th: Thresholds):
    """(high, low) phase widths of the pin over a clock run's window."""
    return cached(r, ("phases", th), lambda: phases(r.w["time"], r.w["v(pin)"], r.vdd, th,
                                                   r.windows[0][0], r.windows[-1][0]))


# ------------------------------------------------------------------ lookup --

def _seg(xs, x):
    """Index k of the segment [xs[k], xs[k+1]] used for x (end segments extrapolate)."""
    k = int(np.searchsorted(xs, x)) - 1
    return min(max(k, 0), len(xs) - 2)


def _lin(xs, ys, v):
    if len(xs) == 1:
        return ys[0]
    k = _seg(xs, v)
    return ys[k] + (ys[k + 1] - ys[k]) * (v - xs[k]) / (xs[k + 1] - xs[k])


def lookup(tab: Group, x: float, y: float | None = None) -> float:
    """Liberty table value at index_1 = x (and index_2 = y), ns / pF / pJ units:
    linear in each index, bilinear on 2-D tables, linear beyond the end points."""
    i1, i2, rows = table(tab)
    if not i1:
        vals = numbers(tab.get("values", []))
        if len(vals) != 1:
            raise XsimError(f"{tab.type}: no index_1 and {len(vals)} values")
        return vals[0]
    if i2 and y is None:
        raise XsimError(f"{tab.type}: a 2-D table needs two indices")
    return interp((i1, i2, rows), x, y)


def interp(tab: tuple, x: float, y: float | None = None) -> float:
    """lookup() on a table given as (index_1, index_2, rows) (index_2 empty: 1-D)."""
    i1, i2, rows = tab
    if not i2:
        return _lin(i1, rows[0], x)
    return _lin(i1, [_lin(i2, r, y) for r in rows], x)


# ------------------------------------------------------------------- runs ----

NS_PER_PF = 20e-9 / 1e-12       # hold allowance for an edge into a capacitance (s/F)


@dataclass
class Run:
    """A finished transient and what the bench meant by it."""
    cell: str
    vdd: float
    drive: Drive
    load: float
    fo: int
    windows: list           # [(start, end, pin rising)] one per intended pin edge
    w: dict = field(repr=False, default_factory=dict)
    period: float = 0.0
    verdict: tuple = ()     # (divides, why) of a clock run
    cache: dict = field(repr=False, default_factory=dict)   # measurements (cached)


def hold_for(drive: Drive, load: float) -> float:
    return 0.6e-9 + 2 * drive.ramp + NS_PER_PF * (drive.cslow + load)


def timing_run(corner, nets, cell, drive: Drive, load: float, folder) -> Run:
    """inv: the pin rises, then falls; div2: four CK cycles (8 edges).  Each edge's
    window runs from its source ramp's start to the next one's."""
    h = hold_for(drive, load)
    n = 2 if BENCH_CELLS[cell][1] in COMB else 8     # a divider: 4 CK cycles
    t0 = 0.2e-9 + drive.ramp
    edges = [t0 + k * h for k in range(n)]
    tstop = edges[-1] + h
    d = bench(corner, nets, cell, drive, edges, load=load, title=f"{cell} timing")
    w = run(d, folder, tstop, MAXSTEP, SAVES)
    starts = [e - drive.ramp / 2 for e in edges] + [tstop]
    wins = [(starts[k], starts[k + 1], k % 2 == 0) for k in range(n)]
    return Run(cell, corner.vdd, drive, load, 0, wins, w)


@dataclass
class Event:
    """One intended pin edge of a run and what the cell did in its window."""
    pin: Edge
    out: Edge | None        # None: the output did not cross its delay threshold
    energy: float           # J from the DUT supply in the window
    charge: float           # C into the pin in the window (signed)
    settled: str = ""       # why not: the pin or output off its rail at the window's end


def events(r: Run, th: Thresholds) -> list[Event]:
    """The run's events at the file's thresholds (cached on the run)."""
    return cached(r, ("events", th), lambda: _events(r, th))


def _events(r: Run, th: Thresholds) -> list[Event]:
    t, vdd = r.w["time"], r.vdd
    pin, out = r.w["v(pin)"], r.w["v(out)"]
    res = []
    for a, b, rising in r.windows:
        pe = edge(t, pin, vdd, a, b, th, "in")
        if pe is None or pe.rising != rising:
            raise RuntimeError(f"{r.cell}: the pin does not {'rise' if rising else 'fall'} "
                               f"in [{a:.4e}, {b:.4e}] s")
        why = ""
        for v, name in ((pin, "pin"), (out, "output")):
            x = level_at(t, v, b)
            if min(abs(x), abs(x - vdd)) > 0.02 * vdd:
                why = f"{r.cell}: {name} not settled ({x:.3f} V) at {b:.4e} s"
        res.append(Event(pe, edge(t, out, vdd, a, b, th, "out"),
                         -vdd * integrate(t, r.w["i(vdut)"], a, b),
                         integrate(t, r.w["i(vsns)"], a, b), why))
    return res


def settled(evs: list) -> list:
    """The events, or RuntimeError if one of them did not settle (a bench fault)."""
    for e in evs:
        if e.settled:
            raise RuntimeError(e.settled)
    return evs


CAL_TOL = 0.03          # a calibrated edge's slew within 3 % of its target


def secant(points, target) -> float:
    """The knob at which a measure reaches `target`, from [(knob, measure)] seen so far:
    through the origin from one point, else the secant through the point nearest the
    target and the nearest one beyond it (none there: the one farthest from it)."""
    pts = sorted(points, key=lambda q: abs(q[1] - target))
    k1, m1 = pts[0]
    beyond = [q for q in pts[1:] if (q[1] - target) * (m1 - target) < 0]
    far = sorted(pts[1:], key=lambda q: -abs(q[1] - m1))
    for k2, m2 in (beyond or far)[:1]:
        if k2 != k1 and m2 != m1 and (m2 - m1) / (k2 - k1) > 0:
            return max(k1 + (target - m1) * (k2 - k1) / (m2 - m1), 1e-16)
    return max(k1 * target / m1, 1e-16)


def pin_slew(rising):
    """A run's last pin edge of that direction, its 20-80 % slew (PROBE), s."""
    return lambda r: [e.pin.slew for e in events(r, PROBE) if e.pin.rising == rising][-1]


def calibrated(make, target, first_c, slew_of, steps=4, seen=None) -> tuple:
    """(Drive, run): make(Drive, n) -> run; Cslow so that slew_of(run) is `target` s: a
    proportional first step, then secant; at most `steps` runs; the run closest to the
    target.  `seen` ([(Drive, run)], extended) holds the runs of the same `make` made so
    far for another of their edges: candidates and secant points from the start."""
    seen = [] if seen is None else seen
    ramp = max(30e-12, target / 0.6)
    tried = [(d, r, slew_of(r)) for d, r in seen if d.ramp == ramp]
    c = first_c
    for _ in range(steps):
        if tried and min(abs(x / target - 1) for _, _, x in tried) <= CAL_TOL:
            break
        if tried:
            c = secant([(d.cslow, x) for d, _, x in tried], target)
        d = Drive(ramp, c)
        r = make(d, len(seen))
        seen.append((d, r))
        tried.append((d, r, slew_of(r)))
    d, r, _ = min(tried, key=lambda x: abs(x[2] / target - 1))
    return d, r


# ---------------------------------------------------------------- leakage ---

LEAK_PHASE = 2e-6       # s per held state
LEAK_FROM = 0.1e-6      # the floor is looked for from this age of the state on
LEAK_MEAN = 0.1e-6      # running mean of the supply power (rejects step-to-step noise)
LEAK_GUARD = 1e-9       # the last running mean ends this long before the state does
LEAK_EDGES = 9          # inverter: A toggles every LEAK_PHASE
LEAK_BRISK = 0.2e-6     # divider: the phase before each held state (a fresh history)
LEAK_GROUPS = 13        # divider: groups of 4 brisk phases + 1 held; the first is settling
LEAK_RESET_GROUPS = 7   # div2r: then groups with RESET_B low; the first is settling
LEAK_STEP = 20e-9
LEAK_OPTIONS = "method=gear reltol=1e-5"   # at 1e-4 one hold in four read 2-4x high


def leak_run(corner, nets, cell, folder) -> Run:
    """Inverter: A toggles every LEAK_PHASE (50 ps ramp, no Cslow), A = 0, 1, ... held;
    the windows after the first two (power-up, first cycle) are measured.
    Divider: CK phases of LEAK_BRISK, and every fifth one held LEAK_PHASE: each held
    state is entered from a brisk cycle (a TSPC state held 2 us droops, at ss 125 C into
    a crowbar, and the state after it would inherit that); the held phases run through
    the four (CK, Q) states, three times after the first group.  A div2r then goes on
    with RESET_B low (falling half-way through the next brisk phase) for
    LEAK_RESET_GROUPS groups: its two reset states, three times each after the first."""
    drive = Drive(50e-12)
    kind = BENCH_CELLS[cell][1]
    rb = ""
    if kind in DIVS:
        groups = LEAK_GROUPS + (LEAK_RESET_GROUPS if kind == "div2r" else 0)
        phases = ([LEAK_BRISK] * 4 + [LEAK_PHASE]) * groups
        held = {5 * g + 4 for g in range(1, groups) if g != LEAK_GROUPS}
        if kind == "div2r":
            t_rb = float(np.sum(phases[:5 * LEAK_GROUPS])) + LEAK_BRISK / 2
            rb = pwl([t_rb], corner.vdd, drive.ramp, start_high=True)
    else:
        phases = [LEAK_PHASE] * (LEAK_EDGES + 1)
        held = set(range(2, LEAK_EDGES + 1))
    edges = list(np.cumsum(phases)[:-1])
    tstop = float(np.sum(phases))
    d = bench(corner, nets, cell, drive, edges, title=f"{cell} leakage", rb=rb)
    d.options = LEAK_OPTIONS
    w = run(d, folder, tstop, LEAK_STEP, SAVES + (["v(rb)"] if rb else []))
    bounds = [0.0] + [e - drive.ramp / 2 for e in edges] + [tstop]
    wins = [(bounds[k], bounds[k + 1], k % 2 == 1) for k in range(len(bounds) - 1) if k in held]
    return Run(cell, corner.vdd, drive, 0.0, 0, wins, w)


def leak_states(r: Run) -> list[tuple[dict, float]]:
    """[(pin levels {pin: 0/1}, W)] per measured held state (leak_run): the floor of
    the DUT supply power in the state, i.e. the
    smallest LEAK_MEAN running mean from LEAK_FROM after entering it to its end
    (floor: LEAK_GUARD before it).  A static state's floor is its DC value (the 1/t tail after the edge has decayed
    to < 0.1 pW at 2 us); a TSPC state with a floating node has no DC value: its
    current first decays (tail), then rises as the node droops (at ss, 125 C the
    CK&Q state turns into a crowbar within 2 us); the floor lies between."""
    return cached(r, ("leak",), lambda: _leak_states(r))


def _leak_states(r: Run) -> list[tuple[dict, float]]:
    t, vdd = r.w["time"], r.vdd
    inp, out = PINS[BENCH_CELLS[r.cell][1]]
    res = []
    pins = ((inp, "v(pin)"), (out, "v(out)")) + (((RESET, "v(rb)"),) if "v(rb)" in r.w else ())
    for a, b, _ in r.windows:
        lv = {}
        for pin, vec in pins:
            x = level_at(t, r.w[vec], b)
            if 0.1 * vdd < x < 0.9 * vdd:
                raise RuntimeError(f"{r.cell} leakage: {pin} at {x:.3f} V in a held state")
            lv[pin] = int(x > vdd / 2)
        res.append((lv, floor(t, r.w["i(vdut)"], vdd, a, b)))
    return res


def floor(t, i, vdd, a, b) -> float:
    """W: the floor of the supply power -vdd * i in a state held over [a, b]: the
    smallest LEAK_MEAN running mean from LEAK_FROM after entering it to LEAK_GUARD before
    its end (b is where the next edge's source ramp starts: a window reaching it took in
    that edge's first time step, -3 uW, and read a static 407 pW state as 330 pW)."""
    grid = np.arange(a + LEAK_FROM, b - LEAK_GUARD - LEAK_MEAN + 1e-12, LEAK_MEAN / 4)
    ys = [integrate(t, i, x, x + LEAK_MEAN) / LEAK_MEAN for x in grid]
    return -vdd * max(ys)       # supply current is negative: max = floor


TIE_RAMP = 1e-9         # s: the power-up ramp of a tie bench's supplies
TIE_HOLD = 20e-6        # s: the hold after it (see tie_run)


def tie_run(corner, nets, cell, folder) -> Run:
    """A tie cell from power-up: every supply ramps from 0 to VDD in TIE_RAMP, then
    holds TIE_HOLD.  Two copies of the cell: the DUT (supply Vdut, output `out`
    open) whose supply power's floor over the hold is its leakage, and a copy (own
    supply) whose output `out2` drives four extracted cideq_inv_1 inputs (own supply).
    The output levels are read at the end of the hold; one window, the hold.

    TIE_HOLD, not LEAK_PHASE: the power-up lifts the tie's diode-connected gate node
    (0.34 V at tt), which then sinks through its diode in subthreshold, a logarithmic
    decay whose displacement current through the other gate reaches the supply.  The
    floor after 2 us read 2.3x (tt), 4.7x (ss tiehi) the state's DC value, after 10 us
    up to 1.09x, after 20 us within 1 % of it at every corner."""
    vdd = corner.vdd
    pin = TIES[cell]
    ramp = f"PWL(0 0 {TIE_RAMP:.4e} {vdd:g})"
    d = Deck(corner, f"{cell} tie")
    d.options = LEAK_OPTIONS
    d.add(f"Vdut vdut 0 {ramp}")
    d.add(f"Vcp vcp 0 {ramp}")
    d.add(f"Vld vld 0 {ramp}")
    d.inst("dut", nets[cell], {pin: "out", "VDD": "vdut", "VSS": "0"})
    d.inst("cp", nets[cell], {pin: "out2", "VDD": "vcp", "VSS": "0"})
    for k in range(FO):
        d.inst(f"ld{k}", nets[DRIVER], {"A": "out2", "Y": f"ldo{k}", "VDD": "vld", "VSS": "0"})
    tstop = TIE_RAMP + TIE_HOLD
    w = run(d, folder, tstop, LEAK_STEP, ["v(out)", "v(out2)", "i(vdut)"])
    return Run(cell, vdd, Drive(TIE_RAMP), 0.0, FO, [(TIE_RAMP, tstop, True)], w)


# ---------------------------------------------------------------- brackets ---
# A bound is checked at the two ends of its bracket (module docstring, "Bounds"): an end is
# decided by the nearest deciding probe of its family (one bench, cell, corner and drive;
# the knob free), kept per process, else by new probes aimed at it.

BRACKET_TRIES = 4       # probes aimed at one end at the most (a miss is aimed again)


@dataclass
class Probe:
    """One run of a family: its knob, what the cell did (criterion -> bool; a criterion
    not run is absent) and the run itself, which the family's measures read."""
    knob: float
    ok: dict
    data: object = field(repr=False, default=None)


@dataclass(frozen=True)
class Axis:
    """How a family's probes are read for one end: `crit` the probe.ok key; `measure`
    (probe -> its position at the pins, s; None: not measured; a train's widest phase for
    a pass end, its narrowest for a fail end); `harder_up`: a larger position is harder (a
    slower edge), else a smaller one (a shorter period, pulse or offset); `slope`
    d(position)/d(knob) for aiming (None: proportional, then secant: a Cslow); `guess`
    position -> knob with nothing to aim from."""
    crit: str
    measure: object
    harder_up: bool
    slope: float | None
    guess: object


@dataclass
class End:
    """One end: the criterion should hold (want) or fail at position `at` (s); holds is
    None where no probe decided it; pos: the deciding probe's position (s)."""
    at: float
    want: bool
    holds: bool | None = None
    probe: Probe | None = None
    pos: float | None = None


def _hard(ax: Axis, x: float) -> float:
    return x if ax.harder_up else -x


def _position(ax: Axis, p: Probe) -> float | None:
    """A probe's position on the hardness scale (None: not measured)."""
    m = ax.measure(p)
    return _hard(ax, m) if m is not None and math.isfinite(m) else None


def judge(ax: Axis, at, want, window, probes) -> End | None:
    """The end decided by the nearest deciding probe, None if none decides it."""
    h0, best = _hard(ax, at), None
    for p in probes:
        ok, h = p.ok.get(ax.crit), _position(ax, p)
        if ok is None or h is None:
            continue
        if not (ok and h >= h0 - (0.0 if want else window)
                or not ok and h <= h0 + (window if want else 0.0)):
            continue
        if best is None or abs(h - h0) < best[0]:
            best = (abs(h - h0), End(at, want, ok == want, p, _hard(ax, h)))
    return best[1] if best else None


def aim(ax: Axis, probes, target) -> float:
    """The knob whose probe should sit at `target` (s): from the nearest measured probe by
    `slope`, else by secant()."""
    pts = [(p.knob, ax.measure(p)) for p in probes if _position(ax, p) is not None]
    if not pts:
        return ax.guess(target)
    if ax.slope is None:
        return secant(pts, target)
    k1, m1 = min(pts, key=lambda q: abs(q[1] - target))
    return k1 + (target - m1) / ax.slope


def decide(ax: Axis, at, want, window, probes, make) -> End:
    """The end `want` at `at`: decided by the family's probes, else by new ones aimed at
    the middle of the window on the far side (make(knob, zone) runs one and adds it; zone:
    the hardness interval where a probe decides the end whatever it does)."""
    h0 = _hard(ax, at)
    zone = (h0, h0 + window) if want else (h0 - window, h0)
    for _ in range(BRACKET_TRIES):
        e = judge(ax, at, want, window, probes)
        if e is not None:
            return e
        make(aim(ax, probes, _hard(ax, (zone[0] + zone[1]) / 2)), zone)
    e = judge(ax, at, want, window, probes)
    if e is not None:
        return e
    last = probes[-1] if probes else None
    return End(at, want, None, last, ax.measure(last) if last else None)


_PROBES: dict = {}      # family key -> [Probe], per process


def family(key) -> list:
    """The probes of one family (one job uses a family at a time)."""
    return _PROBES.setdefault(key, [])


def prober(probes, run_at, least=1e-12):
    """make(knob, zone) for a family whose probe is one run: run_at(knob, n) -> Probe;
    a knob below `least` (a period or a pulse width aimed at nothing) is run at it."""
    def make(knob, zone):
        knob = max(knob, least)
        if not any(p.knob == knob for p in probes):
            probes.append(run_at(knob, len(probes)))
    return make


_MEMO: dict = {}


def memo(key, fn):
    """fn() once per process and key (the parameters of what it simulates)."""
    if key not in _MEMO:
        _MEMO[key] = fn()
    return _MEMO[key]


# ------------------------------------------------------------ clock limits ---

SETTLE, WINDOW = 8, 32          # CK cycles before judging, CK intervals judged
SLOW_SETTLE, SLOW_WINDOW = 4, 16
FULL_HI, FULL_LO = 0.9, 0.1     # Q swing between its crossings
FO = 4
PERIOD_START = 1e-9             # the first train: the source's duty, the fast CK slews
MPW_WINDOW = 0.005              # a pulse-width train's phase within 0.5 % beyond its end
EDGE_PERIOD = 10e-9             # slow-edge bench: clock period
EDGE_LONG = 4                   # x EDGE_PERIOD: the period at which its slew is measured
SLEW_WINDOW = 0.03              # a slow-edge probe's CK slew within 3 % beyond its end
CSLOW_MAX = 1e-12               # div2r: the slowest drive, tried first


def divides(t, q, vdd, rises, t_stop) -> tuple[bool, str]:
    """Q toggles exactly once per CK rise: between consecutive intended CK rises
    (`rises`, ramp starts at the source; the last one only closes the last interval)
    Q crosses VDD/2 exactly once, in alternate directions, and after each crossing
    reaches 90 % (rising) or 10 % (falling) before its next VDD/2 crossing or t_stop."""
    last_dir = None
    for k in range(len(rises) - 1):
        a, b = rises[k], rises[k + 1]
        xs, x = [], a
        while True:
            hits = [(h, d) for d in (True, False)
                    if (h := crossing(t, q, vdd / 2, x, d, b)) is not None]
            if not hits:
                break
            xs.append(min(hits))
            x = xs[-1][0] + 1e-15
        if len(xs) != 1:
            return False, f"{len(xs)} Q crossings after CK rise {k}"
        tx, rising = xs[0]
        if last_dir is not None and rising == last_dir:
            return False, f"Q does not alternate at CK rise {k}"
        last_dir = rising
        nxt = crossing(t, q, vdd / 2, tx + 1e-15, not rising, t_stop)
        full = crossing(t, q, (FULL_HI if rising else FULL_LO) * vdd, tx, rising,
                        nxt if nxt is not None else t_stop)
        if full is None:
            return False, f"Q does not reach full swing after CK rise {k}"
    return True, "divides"


def clock_run(corner, nets, cell, drive: Drive, period, folder, high=None, settle=SETTLE,
              window=WINDOW, judged=True) -> Run:
    """A CK train of `period` (pin high for `high`, default half), Q FO4-loaded; its
    verdict over `window` rising edges after `settle`.  judged=False: a run whose pin
    edges are measured, not its verdict: it ends with its window (the last rise's ramp)."""
    high = period / 2 if high is None else high
    n = settle + window + 1
    t0 = 0.2e-9 + drive.ramp
    edges = []
    for k in range(n):
        edges += [t0 + k * period, t0 + k * period + high]
    rises = [e - drive.ramp / 2 for e in edges[0::2]]
    tstop = edges[-1] + (period - high) if judged else rises[-1]
    d = bench(corner, nets, cell, drive, edges, fo=FO, title=f"{cell} clock {period:.4e}")
    w = run(d, folder, tstop, min(MAXSTEP, period / 20), SAVES)
    verdict = divides(w["time"], w["v(out)"], corner.vdd, rises[settle:], tstop) if judged \
        else ()
    wins = [(rises[k], rises[k] + high, True) for k in range(settle, n)]
    return Run(cell, corner.vdd, drive, 0.0, FO, wins, w, period, verdict)


def clock_bounds(c, nets, cp, k0, want, th, d) -> dict:
    """min_period and CK min_pulse_width at the fast drive (docstring): trains of 50 % duty
    at the pin (the source's duty set from a PERIOD_START train, which also gives the fast
    point's CK slews); {"slews": (rise, fall) ns, "min_period" / "rise_constraint" /
    "fall_constraint": (pass End, fail End)} for the bounds the file states."""
    start = memo(k0 + ("train_start",), lambda: clock_run(
        c, nets, cp.cell, FAST, PERIOD_START, d / "period" / "start", settle=2, window=4))
    h, lw = phases(start.w["time"], start.w["v(pin)"], start.vdd, PROBE, start.windows[0][0],
                   start.windows[-1][0])
    shift = (float(np.mean(lw)) - float(np.mean(h))) / 2
    probes = family(k0 + ("train",))

    def run_at(p, n):
        r = clock_run(c, nets, cp.cell, FAST, p, d / "period" / f"p{n}", high=p / 2 + shift)
        return Probe(p, {"divides": r.verdict[0]}, r)
    make = prober(probes, run_at)
    res = {"slews": _mean_slews(start, th)}
    if want.min_period is not None:
        ax = Axis("divides", lambda p: p.knob, False, 1.0, lambda x: x)
        mp = want.min_period * 1e-9
        res["min_period"] = (decide(ax, mp, True, 0.0, probes, make),
                             decide(ax, PERIOD_FAIL * mp, False, 0.0, probes, make))
    for key, tab, x, k in (("rise_constraint", want.mpw_rise, res["slews"][0], 0),
                           ("fall_constraint", want.mpw_fall, res["slews"][1], 1)):
        if tab is None:
            continue
        w = interp(tab, x) * 1e-9
        ends = []
        for at, want_ok, pick in ((w, True, max), (MPW_FAIL * w, False, min)):
            ax = Axis("divides", lambda p, k=k, pick=pick: _train_phase(p.data, th, k, pick),
                      False, 0.5, lambda x: 2 * x)
            ends.append(decide(ax, at, want_ok, MPW_WINDOW * at, probes, make))
        res[key] = tuple(ends)
    return res


def _train_phase(r: Run, th, k, pick):
    """The widest (pick=max) or narrowest (min) high (k=0) or low (k=1) phase of a train
    at the pin, s (a pass end reads a train by its widest phase, a fail end by its
    narrowest, as the bound's statements do)."""
    ws = _window_phases(r, th)[k]
    return pick(ws) if ws else None


def slew_bounds(c, nets, cp, k0, mt, th, d) -> dict:
    """CK max_transition (docstring): a probe is a Cslow (30 ps source ramp) whose CK rise
    is measured at EDGE_LONG x EDGE_PERIOD (a run that ends with its window), then, where
    that slew decides the end, judged at EDGE_PERIOD.  A div2r is tried with the slowest
    drive first ("geo": it divides there too).  {"geo", "divides": End, "fails": End}."""
    probes = family(k0 + ("ckslew",))
    ax = Axis("divides", lambda p: _mean_slews(p.data, th)[0] * 1e-9, True, None,
              lambda x: x / PER_PF[True])

    def make(knob, zone):
        drive = Drive(FAST.ramp, knob)
        p = next((q for q in probes if q.knob == knob), None)
        if p is None:
            p = Probe(knob, {}, clock_run(c, nets, cp.cell, drive, EDGE_LONG * EDGE_PERIOD,
                                          d / "slew" / f"e{len(probes)}", settle=1, window=2,
                                          judged=False))
            probes.append(p)
        h = _position(ax, p)
        if "divides" not in p.ok and (zone is None or h is not None and zone[0] <= h <= zone[1]):
            r = clock_run(c, nets, cp.cell, drive, EDGE_PERIOD, d / "slew" / f"c{probes.index(p)}",
                          settle=SLOW_SETTLE, window=SLOW_WINDOW)
            p.ok["divides"] = r.verdict[0]
    res = {"geo": False}
    if cp.kind == "div2r":
        make(CSLOW_MAX, None)
        res["geo"] = next(q for q in probes if q.knob == CSLOW_MAX).ok["divides"]
    if mt is not None:
        m, f = mt * 1e-9, SLEW_FAIL * mt * 1e-9
        res["divides"] = decide(ax, m, True, SLEW_WINDOW * m, probes, make)
        if not res["geo"]:
            res["fails"] = decide(ax, f, False, SLEW_WINDOW * f, probes, make)
    return res


# ------------------------------------------------------------------- reset ---
# A div2r (cideq_msr_div2): RESET_B active low, Q = 0 while it is low.  Its benches drive
# RESET_B like any input (source -> extracted cideq_inv_1 -> [Cslow] -> Vsns -> pin, own
# supply Vrdrv) and CK through a second extracted cideq_inv_1 (supply Vdrv, 30 ps source
# ramp); both pins start low, so the cell starts in reset (a known state).

PUSH = 1.10             # a CK edge still toggles Q: Q at 90 % of VDD within PUSH x the
                        # CK->Q time (CK pin to Q 90 %) of a release long before the edge
HELD = 0.1              # Q stays 0: below HELD x VDD from the CK edge to the run's end
RESET_WATCH = 1.2e-9    # s Q is watched after the later of the CK edge and the release
SPAN_PER_PF = 8e-9 / 1e-12     # s/F: the reference release's lead grows with Cslow (_span)
RELEASE_WINDOW = 1e-12  # s: a release probe's pin offset within 1 ps beyond its end
RPULSE_REF = 1.5e-9     # s: the reference RESET_B pulse (source), CK high
RPULSE_WINDOW = 0.01    # a pulse probe's pin width within 1 % beyond its end
SAVES_R = ["v(pin)", "v(out)", "v(ck)", "i(vdut)", "i(vsns)"]


def reset_bench(corner, nets, cell, drive: Drive, rb_edges, ck_edges, load, title,
                ck_drive: Drive = FAST) -> Deck:
    """RESET_B source -> inv_1 -> [Cslow] -> Vsns -> pin; CK source -> inv_1 -> [Cslck] ->
    ck; Q -> `load` (F).  Edges: 50 % times of the source ramps; both pins start low."""
    vdd = corner.vdd
    d = Deck(corner, title)
    for v in ("vdrv", "vrdrv", "vdut"):
        d.add(f"V{v[1:]} {v} 0 {vdd:g}")
    d.add(f"Vcks cks 0 {pwl(ck_edges, vdd, ck_drive.ramp, start_high=True)}")
    d.inst("ckd", nets[DRIVER], {"A": "cks", "Y": "ck", "VDD": "vdrv", "VSS": "0"})
    if ck_drive.cslow:
        d.add(f"Cslck ck 0 {ck_drive.cslow:.6e}")
    d.add(f"Vsrc src 0 {pwl(rb_edges, vdd, drive.ramp, start_high=True)}")
    d.inst("drv", nets[DRIVER], {"A": "src", "Y": "drv", "VDD": "vrdrv", "VSS": "0"})
    if drive.cslow:
        d.add(f"Cslow drv 0 {drive.cslow:.6e}")
    d.add("Vsns drv pin 0")
    d.inst("dut", nets[cell], {"CK": "ck", RESET: "pin", "Q": "out", "VDD": "vdut",
                               "VSS": "0"})
    d.add(f"Cload out 0 {load:.6e}")
    return d


def clear_run(corner, nets, cell, drive: Drive, load, ck_high: bool, folder) -> Run:
    """RESET_B released, one CK rise (Q to 1), with CK then high (ck_high) or low again
    RESET_B falls (the clear) and rises.  Windows: the three RESET_B edges."""
    h = hold_for(drive, load)
    t_rel = 0.2e-9 + drive.ramp
    ck = [t_rel + h] if ck_high else [t_rel + h, t_rel + 2 * h]
    t_as = ck[-1] + h
    edges = [t_rel, t_as, t_as + h]
    tstop = edges[-1] + h
    d = reset_bench(corner, nets, cell, drive, edges, ck, load,
                    f"{cell} clear, CK {'high' if ck_high else 'low'}")
    w = run(d, folder, tstop, MAXSTEP, SAVES_R)
    starts = [e - drive.ramp / 2 for e in edges] + [tstop]
    return Run(cell, corner.vdd, drive, load, 0,
               [(starts[k], starts[k + 1], k % 2 == 0) for k in range(3)], w)


def _clear_pair(corner, nets, cp, point, folder) -> dict:
    """{True: Run with CK high, False: with CK low} at point "fast" (30 ps ramp, 0.9 x the
    largest load) or "slow" (RESET_B's fall calibrated to the table's largest slew, the
    second-largest load as a divider's slow point: at 1.5 x the smallest, Q's transition
    followed the real edge's tail, 0.093 against the ramp's 0.086 ns at tt; the drive
    found with CK low is used for CK high too)."""
    loads = cp.rloads or cp.loads
    if point == "fast":
        ld = FAST_LOAD * max(loads) * 1e-12
        return {hi: clear_run(corner, nets, cp.cell, FAST, ld, hi, folder / f"ck_{hi:d}")
                for hi in (False, True)}
    ld = sorted(loads)[-2] * 1e-12      # as a divider's: Q's light-load edge follows RESET_B's
    target = max(cp.rslews or cp.slews) * 1e-9
    drive, low = calibrated(lambda d, n: clear_run(corner, nets, cp.cell, d, ld, False,
                                                   folder / f"cal{n}"),
                            target, target / PER_PF[False], pin_slew(False))
    return {False: low, True: clear_run(corner, nets, cp.cell, drive, ld, True,
                                        folder / "ck_1")}


@dataclass
class Release:
    """One release run and Q's behaviour (the bench decides at 50 % / 90 % of VDD, PROBE;
    the comparison measures the pins again at the file's thresholds, pin_offset)."""
    w: dict = field(repr=False)
    t90: float | None       # Q at 90 % of VDD, after the CK pin's 50 % crossing (s from it)
    qmax: float             # highest Q from the CK edge on (V)
    cache: dict = field(repr=False, default_factory=dict)   # measurements (cached)


def pin_edges(w, vdd, th) -> tuple:
    """(CK rise, RESET_B rise) at the pins, Edge each, at the input thresholds of `th`."""
    t = w["time"]
    ckr = edge(t, w["v(ck)"], vdd, 0.0, t[-1], th, "in")
    rbr = edge(t, w["v(pin)"], vdd, 0.0, t[-1], th, "in")
    if ckr is None or rbr is None or not (ckr.rising and rbr.rising):
        raise RuntimeError("CK or RESET_B does not rise at the pin in a release run")
    return ckr, rbr


def _span(drive: Drive, ck_drive: Drive) -> float:
    """s: the reference release's lead at the sources, and the least time the bench gives
    either edge before CK's and Q after the later one: 0.3 ns, two source ramps and
    SPAN_PER_PF per F of Cslow (an inverter's 50 % delay into C is ~0.63 ns at 0.27 pF,
    the slow point's; the boundaries lie within 0.45 ns of the pins' edges)."""
    return (0.3e-9 + 2 * (drive.ramp + ck_drive.ramp)
            + SPAN_PER_PF * (drive.cslow + ck_drive.cslow))


def release_xrun(corner, nets, cell, drive: Drive, ahead: float, folder,
                 ck_drive: Drive = FAST) -> Release:
    """RESET_B's source released `ahead` s before CK's source rises (50 % times); Q on
    FO4 (as the clock limits); watched RESET_WATCH after the later of the two."""
    vdd = corner.vdd
    span = _span(drive, ck_drive)
    t_ck = 0.2e-9 + max(span, ahead) + drive.ramp + ck_drive.ramp
    t_rb = t_ck - ahead
    tstop = max(t_ck, t_rb) + span + RESET_WATCH
    d = reset_bench(corner, nets, cell, drive, [t_rb], [t_ck], 0.0, f"{cell} release",
                    ck_drive)
    d.add(f"Vld vld 0 {vdd:g}")
    for k in range(FO):
        d.inst(f"ld{k}", nets[DRIVER], {"A": "out", "Y": f"ldo{k}", "VDD": "vld", "VSS": "0"})
    w = run(d, folder, tstop, MAXSTEP, ["v(pin)", "v(out)", "v(ck)"])
    t, q = w["time"], w["v(out)"]
    ckr, _ = pin_edges(w, vdd, PROBE)
    x = crossing(t, q, 0.9 * vdd, ckr.t - 0.2e-9, True)
    k0 = int(np.searchsorted(t, ckr.t - 0.2e-9))
    return Release(w, None if x is None else x - ckr.t, float(np.max(q[k0:])))


def _ahead(r: Release, vdd, th) -> float:
    """s: CK's rise minus RESET_B's rise at the pins (the file's thresholds)."""
    def f():
        ckr, rbr = pin_edges(r.w, vdd, th)
        return ckr.t - rbr.t
    return cached(r, ("ahead", th), f)


def release_target(cp, point) -> float | None:
    """s: the slow point's RESET_B rise (the clear table's largest slew), the ckslow
    point's CK rise (the recovery table's largest CK slew); None at the fast point."""
    if point == "slow":
        return max(cp.rslews or cp.slews) * 1e-9
    if point == "ckslow":
        return max(cp.ckslews or cp.slews[:1]) * 1e-9
    return None


def release_bounds(c, nets, cp, k0, point, want, th, d) -> dict:
    """recovery and removal at one point (docstring): the reference release (`span` ahead
    of the CK edge at the sources, the first probe) gives the pins' slews, hence the
    file's values and tolerance, and recovery's CK->Q time; a probe is a release offset
    at the sources.  {"slews": (RESET_B, CK) s, "recovery" / "removal": (lib s, tol s,
    pass End, fail End) or None where the file has no table}."""
    target = release_target(cp, point)
    if point == "slow":
        drive, ck = memo(k0 + ("rb_slow", target),
                         lambda: slow_rb_drive(c, nets, cp, d / "rb_slow")), FAST
    elif point == "ckslow":
        drive, ck = FAST, memo(k0 + ("ck_slow", target),
                               lambda: slow_ck_drive(c, nets, cp, d / "ck_slow", target))
    else:
        drive, ck = FAST, FAST
    probes = family(k0 + ("release", drive, ck))
    vdd = c.vdd

    def run_at(x, n):
        r = release_xrun(c, nets, cp.cell, drive, x, d / f"release_{point}" / f"x{n}", ck)
        ref = probes[0].data if probes else r
        return Probe(x, {"toggles": r.t90 is not None and ref.t90 is not None
                         and r.t90 <= PUSH * ref.t90, "held": r.qmax < HELD * vdd}, r)
    make = prober(probes, run_at, least=-math.inf)
    make(_span(drive, ck), None)            # the reference: released long before the edge
    ckr, rbr = pin_edges(probes[0].data.w, vdd, th)
    res = {"slews": (rbr.slew, ckr.slew)}
    x1, x2 = rbr.slew * 1e9, ckr.slew * 1e9
    tol = (TOL_RELEASE[0] + TOL_RELEASE[1] * (x1 + x2)) * 1e-9
    for what, tab, ax in (
            ("recovery", want.recovery,
             Axis("toggles", lambda p: _ahead(p.data, vdd, th), False, 1.0, lambda x: x)),
            ("removal", want.removal,
             Axis("held", lambda p: -_ahead(p.data, vdd, th), False, -1.0, lambda x: -x))):
        if tab is None:
            res[what] = None
            continue
        lib = interp(tab, x1, x2) * 1e-9
        res[what] = (lib, tol, decide(ax, lib, True, RELEASE_WINDOW, probes, make),
                     decide(ax, lib - tol, False, RELEASE_WINDOW, probes, make))
    return res


def slow_ck_drive(corner, nets, cp, folder, target) -> Drive:
    """The CK drive whose rise at the pin has slew `target` (s), calibrated on release
    runs (RESET_B released with CK's edge)."""
    return calibrated(lambda d, n: release_xrun(corner, nets, cp.cell, FAST, 0.0,
                                                folder / f"cal{n}", d),
                      target, target / PER_PF[True],
                      lambda r: pin_edges(r.w, corner.vdd, PROBE)[0].slew)[0]


def slow_rb_drive(corner, nets, cp, folder) -> Drive:
    """The drive whose RESET_B rise at the pin has the table's largest slew."""
    target = release_target(cp, "slow")
    return calibrated(lambda d, n: clear_run(corner, nets, cp.cell, d, 0.0, False,
                                             folder / f"cal{n}"),
                      target, target / PER_PF[True], pin_slew(True))[0]


def pulse_xrun(corner, nets, cell, width, ck_high: bool, folder) -> tuple[bool, dict]:
    """RESET_B released, one CK rise (Q to 1), CK high or low again, then a RESET_B low pulse
    of `width` s at the source (FAST).  (Q fell below HELD x VDD and stayed there to the
    end, the waveforms; pulse_width() measures the pin)."""
    vdd = corner.vdd
    h = hold_for(FAST, FO * 3e-15)
    t_rel = 0.2e-9 + FAST.ramp
    ck = [t_rel + h] if ck_high else [t_rel + h, t_rel + 2 * h]
    t_as = ck[-1] + h
    tstop = t_as + width + RESET_WATCH
    d = reset_bench(corner, nets, cell, FAST, [t_rel, t_as, t_as + width], ck, 0.0,
                    f"{cell} RESET_B pulse")
    d.add(f"Vld vld 0 {vdd:g}")
    for k in range(FO):
        d.inst(f"ld{k}", nets[DRIVER], {"A": "out", "Y": f"ldo{k}", "VDD": "vld", "VSS": "0"})
    w = run(d, folder, tstop, MAXSTEP, ["v(pin)", "v(out)", "v(ck)"])
    t, q = w["time"], w["v(out)"]
    a = t_as - FAST.ramp
    w["t_pulse"] = np.array([a])
    if level_at(t, q, a) < 0.9 * vdd:
        raise RuntimeError(f"{cell}: Q not high before the RESET_B pulse in {folder}")
    low = crossing(t, q, HELD * vdd, a, False)
    k = int(np.searchsorted(t, low)) + 1 if low is not None else len(t)
    clears = low is not None and k < len(t) and float(np.max(q[k:])) < HELD * vdd
    return clears, w


def pulse_width(w, vdd, th) -> float:
    """s: the RESET_B low pulse at the pin between its input-threshold crossings (0 if
    it does not cross them: a runt)."""
    t, pin, a = w["time"], w["v(pin)"], float(w["t_pulse"][0])
    dn = crossing(t, pin, th.in_fall * vdd, a, False)
    up = crossing(t, pin, th.in_rise * vdd, dn, True) if dn is not None else None
    return up - dn if up is not None else 0.0


def pulse_bounds(c, nets, cp, k0, tab, th, d) -> dict:
    """RESET_B's min_pulse_width (docstring): a probe is a source pulse width, with CK high
    or low (a family each); the reference (RPULSE_REF, CK high) gives the pin's fall slew,
    hence the file's value, and the pin's width against the source's.  {"slew": s,
    "clears": {ck_high: End}, "fails": {ck_high: End}} (the phases tried, in order)."""
    vdd, fams, makes = c.vdd, {}, {}
    for hi in (True, False):
        fams[hi] = family(k0 + ("rpulse", hi))

        def run_at(x, n, hi=hi):
            ok, w = pulse_xrun(c, nets, cp.cell, x, hi,
                               d / f"rpulse_{'high' if hi else 'low'}" / f"w{n}")
            return Probe(x, {"clears": ok}, w)
        makes[hi] = prober(fams[hi], run_at)
    makes[True](RPULSE_REF, None)
    ref = next(p for p in fams[True] if p.knob == RPULSE_REF).data
    t = ref["time"]
    fall = edge(t, ref["v(pin)"], vdd, float(ref["t_pulse"][0]), t[-1], th, "in")
    d0 = pulse_width(ref, vdd, th) - RPULSE_REF
    ax = Axis("clears", lambda p: pulse_width(p.data, vdd, th), False, 1.0,
              lambda x: max(x - d0, 1e-12))
    res = {"slew": fall.slew, "clears": {}, "fails": {}}
    if tab is None:
        return res
    lib = interp(tab, fall.slew * 1e9) * 1e-9
    for hi in (True, False):            # clears in both phases: one that does not decides
        e = res["clears"][hi] = decide(ax, lib, True, RPULSE_WINDOW * lib, fams[hi], makes[hi])
        if e.holds is not True:
            break
    f = MPW_FAIL * lib
    for hi in (False, True):            # fails in one phase (CK low, which needs the longer
        # pulse, first): the first that fails decides
        e = res["fails"][hi] = decide(ax, f, False, RPULSE_WINDOW * f, fams[hi], makes[hi])
        if e.holds:
            break
    return res


# -------------------------------------------------------------------- plan ---

PROBE = Thresholds(.5, .5, .5, .5, .2, .8, .2, .8, 1.0)   # calibration only
FAST_LOAD, SLOW_LOAD = 0.9, 1.5     # x the table's largest / smallest load
PER_PF = {True: 4.6e3, False: 3.3e3}   # s/F: inv_1 rise / fall 20-80 % into C (first guess)
SLOW_CAP_DIV = 0.7e-9   # a divider's slow point: largest table slew up to this (see docstring)


@dataclass(frozen=True)
class ClockWant:
    """A divider's CK bounds as the file states them (ns; tables as (index_1, (), rows)),
    None where absent: its brackets are simulated at these values."""
    min_period: float | None = None
    mpw_rise: tuple | None = None
    mpw_fall: tuple | None = None
    max_transition: float | None = None


@dataclass(frozen=True)
class ResetWant:
    """A div2r's RESET_B bounds: the recovery_rising and removal_rising rise_constraint
    tables, the min_pulse_width fall_constraint table; None where absent."""
    recovery: tuple | None = None
    removal: tuple | None = None
    pulse: tuple | None = None


@dataclass(frozen=True)
class CellPlan:
    cell: str
    kind: str
    slews: tuple        # ns, index_1 of the output's cell_rise table
    loads: tuple        # pF, index_2
    rslews: tuple = ()  # div2r: index_1 (RESET_B slews) of Q's clear arc, if the file has it
    rloads: tuple = ()  # and its index_2
    ckslews: tuple = () # div2r: index_2 (CK slews) of RESET_B's constraint tables, if any
    clock: ClockWant | None = None      # a divider's CK bounds
    reset: ResetWant | None = None      # a div2r's RESET_B bounds


@dataclass(frozen=True)
class Plan:
    corner: Corner
    cells: tuple
    limit: float | None     # output_slew_limit (ns) stated in the library comment
    th: Thresholds | None = None        # the file's thresholds (the brackets' positions)


def output_slew_limit(lib: Group) -> float | None:
    m = re.search(r"output_slew_limit\s*=\s*([0-9.eE+-]+)\s*ns", lib.get("comment", "") or "")
    return float(m.group(1)) if m else None


def arc_group(lib: Group, cell: str) -> Group | None:
    """The output pin's timing group related to the input pin (None if absent)."""
    if BENCH_CELLS[cell][1] not in PINS:
        return None
    inp, out = PINS[BENCH_CELLS[cell][1]]
    cs = lib.find("cell", cell)
    if len(cs) != 1:
        return None
    for p in cs[0].find("pin", out):
        for g in p.find("timing"):
            if (g.get("related_pin") or "").strip('"') == inp and g.find("cell_rise"):
                return g
    return None


def clear_group(lib_cell: Group) -> Group | None:
    """Q's timing group related to RESET_B (a div2r's clear arc), None if absent."""
    for p in lib_cell.find("pin", "Q"):
        for g in p.find("timing"):
            if (g.get("related_pin") or "").strip('"') == RESET:
                return g
    return None


def _tab(g: Group | None, name) -> tuple | None:
    """Table `name` of group g as (index_1, index_2, rows) tuples; None if absent."""
    if g is None or not g.find(name):
        return None
    i1, i2, rows = table(g.one(name))
    return (tuple(i1), tuple(i2 or ()), tuple(tuple(r) for r in rows)) if i1 else None


def _mpw_group(pin: Group | None) -> Group | None:
    g = [x for x in (pin.find("timing") if pin else [])
         if x.get("timing_type") == "min_pulse_width"]
    return g[0] if g else None


def clock_want(lib_cell: Group) -> ClockWant:
    ck = _pin(lib_cell, "CK")
    g = _mpw_group(ck)
    return ClockWant(_float(ck, "min_period"), _tab(g, "rise_constraint"),
                     _tab(g, "fall_constraint"), _float(ck, "max_transition"))


def reset_want(lib_cell: Group) -> ResetWant:
    pr = _pin(lib_cell, RESET)
    return ResetWant(_tab(_constraint_group(pr, "recovery_rising"), "rise_constraint"),
                     _tab(_constraint_group(pr, "removal_rising"), "rise_constraint"),
                     _tab(_mpw_group(pr), "fall_constraint"))


def make_plan(lib: Group, corner: Corner, th: Thresholds | None = None) -> Plan:
    cells = []
    for cell, (_, kind) in BENCH_CELLS.items():
        if kind == "tie":               # no tables: simulated whatever the file holds
            cells.append(CellPlan(cell, kind, (), ()))
            continue
        g = arc_group(lib, cell)
        if g is None:
            continue
        i1, i2, _ = table(g.one("cell_rise"))
        if not i1 or not i2:
            raise XsimError(f"{cell}: cell_rise is not a 2-D table")
        r1, r2 = (), ()
        cg = clear_group(lib.one("cell", cell)) if kind == "div2r" else None
        if cg is not None and cg.find("cell_fall"):
            r1, r2, _ = table(cg.one("cell_fall"))
            r1, r2 = tuple(r1), tuple(r2 or ())
        c2 = ()
        if kind == "div2r":             # any 2-D constraint of RESET_B's (a damaged type too)
            pr = _pin(lib.one("cell", cell), RESET)
            for g2 in (pr.find("timing") if pr is not None else []):
                for k2 in ("rise_constraint", "fall_constraint"):
                    if not c2 and g2.find(k2) and table(g2.one(k2))[1]:
                        c2 = tuple(table(g2.one(k2))[1])
        lc = lib.one("cell", cell)
        cells.append(CellPlan(cell, kind, tuple(i1), tuple(i2), r1, r2, c2,
                              clock_want(lc) if kind in DIVS else None,
                              reset_want(lc) if kind == "div2r" else None))
    lim = output_slew_limit(lib)
    return Plan(corner, tuple(cells), None if lim is None else float(f"{lim:.4g}"), th)


# --------------------------------------------------------------- simulate ---

_NETS: dict = {}


@dataclass
class CellSims:
    plan: CellPlan
    timing: dict = field(default_factory=dict)     # "fast", "slow_r", "slow_f" -> Run
    leak: Run | None = None
    period: dict | None = None                     # clock_bounds
    slew: dict | None = None                       # slew_bounds
    ladder: dict = field(default_factory=dict)     # input edge rising -> [Run per load]
    tie: Run | None = None                         # a tie cell's power-up hold
    reset: dict = field(default_factory=dict)      # div2r: "clear_fast", "release_fast",
                                                   # ..., "rpulse" -> result


def netlists(run_root=RUN_ROOT, gds_dir=None) -> dict:
    key = (str(Path(run_root).resolve()), str(gds_dir))
    if key not in _NETS:
        _NETS[key] = {c: extract_cell(c, Path(run_root), gds_dir) for c in BENCH_CELLS}
    return _NETS[key]


def slow_target(cp: CellPlan) -> float:
    """s: the slow point's input slew, the largest table slew (a divider: the largest
    up to SLOW_CAP_DIV; the table's own largest is its CK max_transition)."""
    cap = SLOW_CAP_DIV if cp.kind in DIVS else math.inf
    ok = [x for x in cp.slews if x * 1e-9 <= cap]
    return (max(ok) if ok else min(cp.slews)) * 1e-9


def slow_load(cp: CellPlan) -> float:
    """F: the slow point's load: inv 1.5 x the table's smallest; a divider the table's
    second-largest (a TSPC's light-load Q edge follows the CK edge's shape)."""
    if cp.kind in DIVS and len(cp.loads) >= 2:
        return sorted(cp.loads)[-2] * 1e-12
    return SLOW_LOAD * min(cp.loads) * 1e-12


def input_edges(cp: CellPlan) -> tuple:
    """The input edges a cell's slow point and ladder calibrate: a combinational cell's
    rise and fall, a divider's CK rise."""
    return (True, False) if cp.kind in COMB else (True,)


def _slow_timing(corner, nets, cp: CellPlan, folder) -> dict:
    """{"slow_r", "slow_f": Run}: each input edge calibrated to the slow point's slew (the
    fall from the rise's runs on: every run has both edges)."""
    target, load, seen = slow_target(cp), slow_load(cp), []
    return {"slow_r" if rising else "slow_f": calibrated(
        lambda d, n: timing_run(corner, nets, cp.cell, d, load, folder / f"cal{n}"),
        target, DRIVERS.get(cp.cell, 1) * target / PER_PF[rising], pin_slew(rising),
        seen=seen)[1] for rising in input_edges(cp)}


def _ladder(corner, nets, cp: CellPlan, limit_ns, folder) -> dict:
    """{input edge rising: [Run per load]}: the edge calibrated to the limit at the smallest
    load (the fall from the rise's runs on), the same drive at the other loads."""
    target = limit_ns * 1e-9
    loads = [c * 1e-12 for c in cp.loads]
    seen, out = [], {}
    for rising in input_edges(cp):
        drive, first = calibrated(
            lambda d, n: timing_run(corner, nets, cp.cell, d, loads[0], folder / f"cal{n}"),
            target, DRIVERS.get(cp.cell, 1) * target / PER_PF[rising], pin_slew(rising),
            seen=seen)
        out[rising] = [first] + [
            timing_run(corner, nets, cp.cell, drive, c, folder / f"{'rf'[not rising]}{j}")
            for j, c in enumerate(loads[1:], 1)]
    return out


def jobs_for(plan: Plan, nets, root: Path) -> list:
    """[(key, seconds guess, callable, (cell, CellSims field, entry or None: the field, a
    dict field's entries))] of every simulation the plan needs; a key holds what its job
    simulates and nothing else (a file whose tables share the index values and loads
    shares the runs)."""
    c, th, out = plan.corner, plan.th, []
    for cp in plan.cells:
        d = root / c.key / cp.cell
        k = (str(root), c.key, cp.cell)

        def add(key, secs, f, field_, entry=None):
            out.append((k + key, secs, f, (cp.cell, field_, entry)))
        if cp.kind == "tie":
            add(("tie",), 1, lambda cp=cp, d=d: tie_run(c, nets, cp.cell, d / "tie"), "tie")
            continue
        fast_load = FAST_LOAD * max(cp.loads) * 1e-12
        add(("fast", fast_load), 1, lambda cp=cp, d=d, ld=fast_load: timing_run(
            c, nets, cp.cell, FAST, ld, d / "fast"), "timing", "fast")
        add(("slow", slow_target(cp), slow_load(cp)), 3,
            lambda cp=cp, d=d: _slow_timing(c, nets, cp, d / "slow"), "timing")
        add(("leak",), 3, lambda cp=cp, d=d: leak_run(c, nets, cp.cell, d / "leakage"),
            "leak")
        if cp.kind in DIVS:
            add(("period", cp.clock, th), 10, lambda cp=cp, d=d, k=k: clock_bounds(
                c, nets, cp, k, cp.clock, th, d), "period")
            add(("slew", cp.clock.max_transition, th), 20, lambda cp=cp, d=d, k=k: slew_bounds(
                c, nets, cp, k, cp.clock.max_transition, th, d), "slew")
        if cp.kind == "div2r":
            out += _reset_jobs(c, nets, cp, k, d, th)
        if plan.limit is not None:
            add(("ladder", plan.limit, cp.loads), 6, lambda cp=cp, d=d: _ladder(
                c, nets, cp, plan.limit, d / f"ladder_{plan.limit:g}"), "ladder")
    return out


def _reset_jobs(c, nets, cp, k, d, th) -> list:
    """A div2r's reset simulations: the clear arc in both CK phases at the fast and slow
    points, recovery and removal at the fast, slow and ckslow points, the RESET_B pulse."""
    loads = cp.rloads or cp.loads
    slot = (cp.cell, "reset")
    out = [(k + ("clear_fast", max(loads)), 5,
            lambda: _clear_pair(c, nets, cp, "fast", d / "clear_fast"), slot + ("clear_fast",)),
           (k + ("clear_slow", max(cp.rslews or cp.slews), sorted(loads)[-2]), 5,
            lambda: _clear_pair(c, nets, cp, "slow", d / "clear_slow"), slot + ("clear_slow",)),
           (k + ("rpulse", cp.reset.pulse, th), 4,
            lambda: pulse_bounds(c, nets, cp, k, cp.reset.pulse, th, d), slot + ("rpulse",))]
    for point in ("fast", "slow", "ckslow"):
        out.append((k + ("release", point, release_target(cp, point), cp.reset.recovery,
                         cp.reset.removal, th), 8,
                    lambda point=point: release_bounds(c, nets, cp, k, point, cp.reset, th, d),
                    slot + (f"release_{point}",)))
    return out


def simulate(plan: Plan, nets: dict, run_root=RUN_ROOT, jobs=2, log=None) -> dict:
    """{cell: CellSims}; every simulation is run once per process (memoized)."""
    root = Path(run_root).resolve()
    wanted = jobs_for(plan, nets, root)
    todo = sorted({j[0]: j for j in wanted if j[0] not in _MEMO}.values(), key=lambda j: -j[1])
    if todo:
        if log:
            log(f"xsim: {len(todo)} simulation jobs at {plan.corner.key}, {jobs} at a time")
        with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            futs = [(j[0], pool.submit(j[2])) for j in todo]
            for key, fut in futs:
                _MEMO[key] = fut.result()
    sims = {cp.cell: CellSims(cp) for cp in plan.cells}
    for key, _, _, (cell, name, entry) in wanted:
        field_ = getattr(sims[cell], name)
        if entry is not None:
            field_[entry] = _MEMO[key]
        elif isinstance(field_, dict):
            field_.update(_MEMO[key])
        else:
            setattr(sims[cell], name, _MEMO[key])
    return sims


# ---------------------------------------------------------------- compare ---

TOL_DELAY = (0.05, 0.002)       # cell_rise/fall: max(5 %, 2 ps), ns
TOL_TRAN = (0.05, 0.004)        # rise/fall_transition: max(5 %, 4 ps), ns
TOL_CAP = 0.10
TOL_POWER = (0.20, 1e-4)        # internal energy: max(20 %, 0.1 fJ), pJ
TOL_LEAK = 0.25
SLEW_FAIL = 2.5                 # max_transition x this (2 x its 1.25 margin) must not divide
PERIOD_FAIL = 0.7               # min_period x this must not divide
MPW_FAIL = 0.7                  # min_pulse_width x this must not divide (see docstring)
TOL_LIMIT = 0.01                # stated output_slew_limit against the file's own tables
TOL_MAXCAP = 0.15               # output transition at max_capacitance against the limit
TOL_TIE = 0.01                  # a tie output's level against its function, x VDD
TOL_RELEASE = (0.02, 0.05)      # recovery / removal: sim <= lib <= sim + 20 ps + 5 % of the
                                # pins' RESET_B + CK slews (see _release)


@dataclass
class Line:
    cell: str
    pin: str
    entry: str
    point: str
    lib: str
    sim: str
    tol: str
    ok: bool

    def __str__(self):
        return (f"{self.cell} {self.pin} {self.entry} {self.point}: lib {self.lib} "
                f"sim {self.sim} tol {self.tol} {'ok' if self.ok else 'FAIL'}")


def _g(x) -> str:
    return "-" if x is None else (f"{x:.4g}" if isinstance(x, float) else str(x))


class _Out:
    def __init__(self):
        self.lines = []

    def rel(self, cell, pin, entry, point, lib, sim, rel, abs_=0.0, unit=""):
        ok = lib is not None and sim is not None and math.isfinite(sim) and \
            abs(lib - sim) <= max(rel * abs(sim), abs_)
        tol = f"{rel * 100:g}%" + (f"|{abs_:g}{unit}" if abs_ else "")
        self.lines.append(Line(cell, pin, entry, point, _g(lib), _g(sim), tol, ok))

    def cmp(self, cell, pin, entry, point, lib, sim, rule, ok):
        self.lines.append(Line(cell, pin, entry, point, _g(lib), _g(sim), rule, bool(ok)))


def _when_true(expr: str, levels: dict) -> bool:
    """A Liberty `when` (names, !, &, |, parentheses) at the given pin levels."""
    toks = re.findall(r"[A-Za-z_]\w*|[!&|()*+']|\S", expr)
    py = []
    for t in toks:
        if t in ("!",):
            py.append(" not ")
        elif t in ("&", "*"):
            py.append(" and ")
        elif t in ("|", "+"):
            py.append(" or ")
        elif t in ("(", ")"):
            py.append(t)
        elif t in levels:
            py.append(str(bool(levels[t])))
        else:
            raise XsimError(f"when {expr!r}: cannot evaluate {t!r}")
    return bool(eval("".join(py), {"__builtins__": {}}, {}))  # noqa: S307 - tokens checked


def _pin(lib_cell: Group, name) -> Group | None:
    ps = lib_cell.find("pin", name)
    return ps[0] if len(ps) == 1 else None


def _float(g: Group, name):
    v = g.get(name) if g is not None else None
    try:
        return None if v is None else float(v)
    except ValueError:
        return None


def _events_of(s: CellSims, name, th) -> list:
    """Events used at a point: inv fast: both; slow_r / slow_f: the calibrated edge;
    div2: the last two CK cycles (slow_r: all four edges, the rising ones calibrated)."""
    r = s.timing[name]
    ev = events(r, th)
    if s.plan.kind in DIVS:
        return settled(ev[-4:])
    if name == "slow_r":
        return settled([e for e in ev if e.pin.rising])
    if name == "slow_f":
        return settled([e for e in ev if not e.pin.rising])
    return settled(ev)


def _header(out: _Out, lib: Group, corner: Corner, path):
    m = re.search(r"corner=(\w+)", lib.get("comment", "") or "")
    out.cmp("library", "-", "corner", "comment", m.group(1) if m else None, corner.models,
            "equal", m is not None and m.group(1) == corner.models)
    for name, want, tol in (("nom_voltage", corner.vdd, 1e-3),
                            ("nom_temperature", corner.temp, 0.5)):
        v = _float(lib, name)
        out.cmp("library", "-", name, "-", v, want, f"{tol:g}",
                v is not None and abs(v - want) <= tol)
    ocs = lib.find("operating_conditions")
    oc = ocs[0] if len(ocs) == 1 else None
    for name, want, tol in (("voltage", corner.vdd, 1e-3), ("temperature", corner.temp, 0.5)):
        v = _float(oc, name)
        out.cmp("library", "-", "operating_conditions", name, v, want, f"{tol:g}",
                v is not None and abs(v - want) <= tol)
    out.cmp("library", "-", "name", Path(path).name, lib.name, f"*{corner.tag}*", "contains",
            corner.tag in lib.name)


def _arcs(out: _Out, lib_cell: Group, s: CellSims, th: Thresholds, vdd: float):
    cell, kind = s.plan.cell, s.plan.kind
    inp, opin = PINS[kind]
    arc = arc_group(_wrap(lib_cell), cell)
    po, pi = _pin(lib_cell, opin), _pin(lib_cell, inp)
    ipw = [g for g in po.find("internal_power")
           if (g.get("related_pin") or "").strip('"') == inp] if po else []
    inpw = pi.find("internal_power") if pi else []
    # sense and type from every timing event
    moved = set()
    for name in s.timing:
        for e in _events_of(s, name, th):
            if e.out is not None:
                moved.add((e.pin.rising, e.out.rising))
    if moved and all(o != i for i, o in moved):
        sense = "negative_unate"
    elif moved and all(o == i for i, o in moved):
        sense = "positive_unate"
    else:
        sense = "non_unate"
    ins = {i for i, _ in moved}
    ttype = {frozenset({True, False}): "combinational", frozenset({True}): "rising_edge",
             frozenset({False}): "falling_edge"}.get(frozenset(ins), "none")
    lsense = arc.get("timing_sense") if arc else None
    ltype = (arc.get("timing_type") or "combinational") if arc else None
    out.cmp(cell, opin, "timing_sense", inp, lsense, sense, "equal", lsense == sense)
    out.cmp(cell, opin, "timing_type", inp, ltype, ttype, "equal", ltype == ttype)
    for name in s.timing:
        evs = _events_of(s, name, th)
        load_pf = s.timing[name].load * 1e12
        for e in evs:
            if e.out is None:
                continue
            k = "rise" if e.out.rising else "fall"
            x = e.pin.slew * 1e9
            pt = f"{name}(s={x:.4g},C={load_pf:.4g})"
            for tab, val, tol in ((f"cell_{k}", (e.out.t - e.pin.t) * 1e9, TOL_DELAY),
                                  (f"{k}_transition", e.out.slew * 1e9, TOL_TRAN)):
                t = arc.find(tab) if arc else []
                out.rel(cell, opin, tab, pt, lookup(t[0], x, load_pf) if t else None, val,
                        *tol, "ns")
            e_int = (e.energy - (s.timing[name].load * vdd * vdd if e.out.rising else 0)) * 1e12
            t = [g.one(f"{k}_power") for g in ipw if g.find(f"{k}_power")]
            lib_e = lookup(t[0], x, load_pf) if t else None
            for g in inpw:          # the input pin's own part of this edge
                pk = "rise_power" if e.pin.rising else "fall_power"
                if lib_e is not None and g.find(pk):
                    lib_e += lookup(g.one(pk), x)
            out.rel(cell, opin, f"{k}_power", pt, lib_e, e_int, *TOL_POWER, "pJ")
        # input pin: capacitance per edge direction, its own power where no output moved
        for rising in (True, False):
            es = [e for e in evs if e.pin.rising == rising]
            if not es:
                continue
            x = float(np.mean([e.pin.slew for e in es])) * 1e9
            pt = f"{name}(s={x:.4g})"
            cap = float(np.mean([abs(e.charge) for e in es])) / vdd * 1e12
            key = "rise_capacitance" if rising else "fall_capacitance"
            out.rel(cell, inp, key, pt, _float(pi, key), cap, TOL_CAP)
            quiet = [e for e in es if e.out is None]
            if quiet:
                pk = "rise_power" if rising else "fall_power"
                t = [g.one(pk) for g in inpw if g.find(pk)]
                out.rel(cell, inp, pk, pt, lookup(t[0], x) if t else None,
                        float(np.mean([e.energy for e in quiet])) * 1e12, *TOL_POWER, "pJ")
        both = [abs(e.charge) for e in evs]
        out.rel(cell, inp, "capacitance", name, _float(pi, "capacitance"),
                float(np.mean(both)) / vdd * 1e12, TOL_CAP)


def _wrap(lib_cell: Group) -> Group:
    g = Group("library", ("x",))
    g.groups.append(lib_cell)
    return g


def _leakage(out: _Out, lib_cell: Group, s: CellSims):
    """Each `when` state against the median of the floors of its held occurrences
    (robust to one glitched window: seen once, a static inverter state reading -3 pW
    in one of four holds that read 54.5 pW)."""
    cell = s.plan.cell
    meas = leak_states(s.leak)
    groups = lib_cell.find("leakage_power")
    means = []
    for g in groups:
        when = (g.get("when") or "").strip('"')
        got = [p * 1e12 for lv, p in meas if when and _when_true(when, lv)]
        lib = _float(g, "value")
        if not got:
            means.append(None)
            out.cmp(cell, "-", "leakage_power", when or "(no when)", lib, "not held",
                    f"{TOL_LEAK:.0%}", False)
            continue
        means.append(float(np.median(got)))
        out.rel(cell, "-", "leakage_power", when, lib, means[-1], TOL_LEAK)
    if not groups:
        out.cmp(cell, "-", "leakage_power", "-", None, "-", "present", False)
    mean = float(np.mean(means)) if means and None not in means else None
    out.rel(cell, "-", "cell_leakage_power", "mean", _float(lib_cell, "cell_leakage_power"),
            mean, TOL_LEAK)


def _tie(out: _Out, lib_cell: Group, s: CellSims):
    """A tie cell: its output pin's function ("1" / "0") against the level the output
    reaches (open, and driving FO4), within TOL_TIE x VDD; its leakage (each
    leakage_power whose `when` holds at that level, and cell_leakage_power) against the
    floor of the open copy's supply power, within TOL_LEAK."""
    cell, r = s.plan.cell, s.tie
    pin = TIES[cell]
    p = _pin(lib_cell, pin)
    func = (p.get("function") or "").strip().strip('"').strip() if p else None
    want = {"1": 1.0, "0": 0.0}.get(func)
    levels = {}
    for point, vec in (("open", "v(out)"), ("FO4", "v(out2)")):
        x = float(r.w[vec][-1]) / r.vdd
        levels[point] = x
        out.cmp(cell, pin, "function", point, func or None, f"{x:.4g}xVDD",
                f"{TOL_TIE:.0%}VDD", want is not None and abs(x - want) <= TOL_TIE)
    a, b, _ = r.windows[0]
    sim = cached(r, ("floor",), lambda: floor(r.w["time"], r.w["i(vdut)"], r.vdd, a, b)) * 1e12
    lv = {pin: int(levels["open"] > 0.5)}
    for g in lib_cell.find("leakage_power"):
        when = (g.get("when") or "").strip('"')
        held = not when or _when_true(when, lv)
        if held:
            out.rel(cell, "-", "leakage_power", when or "(no when)", _float(g, "value"), sim,
                    TOL_LEAK)
        else:
            out.cmp(cell, "-", "leakage_power", when, _float(g, "value"), "not held",
                    f"{TOL_LEAK:.0%}", False)
    out.rel(cell, "-", "cell_leakage_power", "floor", _float(lib_cell, "cell_leakage_power"),
            sim, TOL_LEAK)


WORDS = {"divides": ("divides", "does_not_divide"), "toggles": ("toggles", "does_not_toggle"),
         "held": ("holds_Q_low", "lets_Q_rise"), "clears": ("clears", "does_not_clear")}


def _end(out: _Out, cell, pin, entry, point, e: End | None, crit, note="", rule=""):
    """One bracket end's line: lib the end's position (ns; "-" where the file has no
    value), sim the deciding probe's position and what the cell did there, tol what the
    end asks; ok when a probe decided it so."""
    yes, no = WORDS[crit]
    if e is None:
        out.cmp(cell, pin, entry, point, None, "-", yes + rule, False)
        return
    sim = "-"
    if e.probe is not None and crit in e.probe.ok:
        pos = "-" if e.pos is None else f"{e.pos * 1e9:.4g}"
        sim = (f"{pos} ({yes if e.probe.ok[crit] else no}{note}"
               f"{'' if e.holds is not None else ', beyond the window'})")
    out.cmp(cell, pin, entry, point, e.at * 1e9, sim, (yes if e.want else no) + rule,
            e.holds is True)


def _clock(out: _Out, lib_cell: Group, s: CellSims, th: Thresholds):
    """min_period, CK min_pulse_width (at the fast point: the table's first slew is the only
    one where a pulse limit is the cell's; beyond it a ramp as long as the pulse sets it)
    and CK max_transition: each bound's pass and fail ends."""
    cell, per, sl = s.plan.cell, s.period, s.slew
    ends = per.get("min_period") or (None, None)
    for e, pt in zip(ends, ("divides", f"{PERIOD_FAIL:g}x_fails")):
        _end(out, cell, "CK", "min_period", pt, e, "divides")
    for k, (key, x) in enumerate(zip(("rise_constraint", "fall_constraint"), per["slews"])):
        ends = per.get(key) or (None, None)
        for e, pt in zip(ends, ("divides", f"{MPW_FAIL:g}x_fails")):
            _end(out, cell, "CK", key, f"fast(s={x:.4g}) {pt}", e, "divides")
    _end(out, cell, "CK", "max_transition", "divides", sl.get("divides"), "divides")
    if sl["geo"]:
        # divides with the bench's slowest drive: the limit is the edge that fills the half
        # period at EDGE_PERIOD (20-80 % of it, as the header measures slews)
        mt = _float(_pin(lib_cell, "CK"), "max_transition")
        lf = SLEW_FAIL * mt if mt is not None else None
        geo = (th.hi_rise - th.lo_rise) * EDGE_PERIOD / 2 / th.derate * 1e9
        out.cmp(cell, "CK", "max_transition", f"{SLEW_FAIL:g}x_reaches_half_period", lf, geo,
                "lib>=sim", lf is not None and lf >= geo)
    else:
        _end(out, cell, "CK", "max_transition", f"{SLEW_FAIL:g}x_fails", sl.get("fails"),
             "divides")


def _reset(out: _Out, lib_cell: Group, s: CellSims, th: Thresholds, vdd: float):
    """A div2r's reset entries (docstring: clear arc, recovery / removal, RESET_B
    min_pulse_width, RESET_B capacitance and max_transition)."""
    cell = s.plan.cell
    pr = _pin(lib_cell, RESET)
    cg = clear_group(lib_cell)
    _clear_arc(out, cell, cg, pr, s, th, vdd)
    _release(out, cell, pr, s)
    _reset_pulse(out, cell, s)
    mt = _float(pr, "max_transition")
    bound = max(s.plan.rslews) if s.plan.rslews else None
    out.cmp(cell, RESET, "max_transition", "table_bound", mt, bound, "lib<=sim",
            mt is not None and bound is not None and mt <= bound * (1 + 1e-6))


def _clear_arc(out, cell, cg, pr, s: CellSims, th, vdd):
    """Sense and type from what RESET_B's edges do to Q; cell_fall / fall_transition
    against the slower CK phase at each point; RESET_B's capacitances (CK low runs)."""
    moved, evs = set(), {}
    for point in ("fast", "slow"):
        pair = s.reset[f"clear_{point}"]
        for hi, r in pair.items():
            e = settled(events(r, th)[1:])          # the assertion and the second release
            evs[(point, hi)] = (e, r)
            for ev in e:
                if ev.out is not None:
                    moved.add((ev.pin.rising, ev.out.rising))
    sense = ("positive_unate" if moved and all(i == o for i, o in moved) else
             "negative_unate" if moved and all(i != o for i, o in moved) else "non_unate")
    ttype = {frozenset({(False, False)}): "clear",
             frozenset({(False, True)}): "preset"}.get(frozenset(moved), "none")
    ls = cg.get("timing_sense") if cg else None
    lt = cg.get("timing_type") if cg else None
    out.cmp(cell, CLEAR, "timing_sense", "-", ls, sense, "equal", ls == sense)
    out.cmp(cell, CLEAR, "timing_type", "-", lt, ttype, "equal", lt == ttype)
    for point in ("fast", "slow"):
        phase = {}
        for hi in (False, True):
            (assert_, _), r = evs[(point, hi)]
            if assert_.out is not None:
                phase[hi] = (assert_.out.t - assert_.pin.t, assert_, r)
        if not phase:
            for tab in ("cell_fall", "fall_transition"):
                out.cmp(cell, CLEAR, tab, f"clear_{point}", None, "Q does not fall", "-", False)
            continue
        hi = max(phase, key=lambda k: phase[k][0])      # the slower clear
        delay, e, r = phase[hi]
        x, ld = e.pin.slew * 1e9, r.load * 1e12
        pt = f"clear_{point}_CK{'high' if hi else 'low'}(s={x:.4g},C={ld:.4g})"
        for tab, val, tol in (("cell_fall", delay * 1e9, TOL_DELAY),
                              ("fall_transition", e.out.slew * 1e9, TOL_TRAN)):
            t = cg.find(tab) if cg else []
            out.rel(cell, CLEAR, tab, pt, lookup(t[0], x, ld) if t else None, val, *tol, "ns")
        (assert_, release), _ = evs[(point, False)]
        caps = {"fall_capacitance": abs(assert_.charge) / vdd * 1e12,
                "rise_capacitance": abs(release.charge) / vdd * 1e12}
        for key, v in caps.items():
            out.rel(cell, RESET, key, f"clear_{point}", _float(pr, key), v, TOL_CAP)
        out.rel(cell, RESET, "capacitance", f"clear_{point}", _float(pr, "capacitance"),
                sum(caps.values()) / 2, TOL_CAP)


def _constraint_group(pr: Group, ttype: str) -> Group | None:
    for g in (pr.find("timing") if pr else []):
        if g.get("timing_type") == ttype and (g.get("related_pin") or "").strip('"') == "CK":
            return g
    return None


def _release(out, cell, pr, s: CellSims):
    """recovery / removal at each point: at the pins' slews of the reference release, a
    release the file's value ahead of the CK edge (recovery: Q still toggles) or after it
    (removal: Q stays low) does what it should (at_lib), and one tol closer to the edge
    does not (at_lib-tol), tol = 20 ps + 5 % of (RESET_B + CK slew) (TOL_RELEASE): char
    adds 10 ps + 3 % of the slews to its ramp-found boundary; a real edge put the boundary
    up to 25 ps (2 % of a 1.29 ns RESET_B slew, ss) after and 6 ps before the ramp's.  The
    slow and ckslow points catch a table halved or doubled (their values are 0.13-0.45 ns
    from 0); the fast point's are near 0.  The type must name the CK edge that toggles Q
    (rising) and the table RESET_B's release (rise_constraint)."""
    for what, crit in (("recovery", "toggles"), ("removal", "held")):
        want = f"{what}_rising"
        types = sorted(x.get("timing_type") for x in (pr.find("timing") if pr else [])
                       if (x.get("timing_type") or "").startswith(what))
        out.cmp(cell, RESET, f"{what}_type", "CK", " ".join(types) or None, want, "equal",
                types == [want])
        for point in ("fast", "slow", "ckslow"):
            r = s.reset[f"release_{point}"]
            pt = f"{point}(rb={r['slews'][0] * 1e9:.4g},ck={r['slews'][1] * 1e9:.4g})"
            b = r[what] or (None, None, None, None)
            tol = "" if b[1] is None else f"(tol={b[1] * 1e9:.3g}ns)"
            _end(out, cell, RESET, want, f"{pt} at_lib", b[2], crit)
            _end(out, cell, RESET, want, f"{pt} at_lib-tol", b[3], crit, rule=tol)


def _reset_pulse(out, cell, s: CellSims):
    """RESET_B's low min_pulse_width (fall_constraint) at the fast drive: a pulse of the
    table's value clears Q in both CK phases, one of MPW_FAIL x it does not in one; the
    line names the phase that decided (the first that fails to clear / that fails)."""
    r = s.reset["rpulse"]
    pt = f"pulse(s={r['slew'] * 1e9:.4g})"
    for name, want in (("clears", True), (f"{MPW_FAIL:g}x_fails", False)):
        tried = r["clears" if want else "fails"]
        hi = next((h for h, e in tried.items() if (e.holds is True) != want), None)
        if hi is None and tried:
            hi = list(tried)[-1]
        e = tried.get(hi)
        _end(out, cell, RESET, "fall_constraint", f"{pt} {name}", e, "clears",
             note=f", CK {'high' if hi else 'low'}")


def _max_cap(out: _Out, lib_cell: Group, s: CellSims, th: Thresholds, limit):
    cell, kind = s.plan.cell, s.plan.kind
    inp, opin = PINS[kind]
    po = _pin(lib_cell, opin)
    mc = _float(po, "max_capacitance")
    if limit is None:
        out.cmp(cell, opin, "max_capacitance", "no_output_slew_limit_in_comment", mc, "-",
                "stated", False)
        return
    loads = list(s.plan.loads)
    worst = [0.0] * len(loads)
    for rising, runs in s.ladder.items():
        for j, r in enumerate(runs):
            evs = events(r, th)
            evs = settled(evs[-4:] if kind in DIVS else evs)
            for e in evs:
                if e.pin.rising == rising and e.out is not None:
                    worst[j] = max(worst[j], e.out.slew * 1e9)
    sim = _lin(loads, worst, mc) if mc is not None else None
    out.rel(cell, opin, "max_capacitance", f"transition_there(s={limit:g})", limit, sim,
            TOL_MAXCAP)


def _limit_consistency(out: _Out, lib: Group, limit):
    """The stated output_slew_limit against the file's own tables: the smallest over
    the dividers of the CK slew at which min_pulse_width (rise) reaches min_period."""
    vals = []
    for cell, (_, kind) in BENCH_CELLS.items():
        cs = lib.find("cell", cell)
        if kind not in DIVS or len(cs) != 1:
            continue
        ck = _pin(cs[0], "CK")
        mp = _float(ck, "min_period")
        g = [x for x in (ck.find("timing") if ck else [])
             if x.get("timing_type") == "min_pulse_width" and x.find("rise_constraint")]
        if mp is None or not g:
            continue
        i1, _, rows = table(g[0].one("rise_constraint"))
        w = rows[0]
        if w[0] >= mp:
            vals.append(i1[0])
            continue
        v = i1[-1]
        for k in range(1, len(w)):
            if w[k] >= mp:
                v = i1[k - 1] + (i1[k] - i1[k - 1]) * (mp - w[k - 1]) / (w[k] - w[k - 1])
                break
        vals.append(v)
    derived = min(vals) if vals else None
    out.rel("library", "-", "output_slew_limit", "from_mpw_and_min_period", limit, derived,
            TOL_LIMIT)


def compare(lib: Group, corner: Corner, sims: dict, path, th: Thresholds | None = None) \
        -> list[Line]:
    th = th or Thresholds.of(lib)
    out = _Out()
    _header(out, lib, corner, path)
    limit = output_slew_limit(lib)
    _limit_consistency(out, lib, limit)
    names = [c.name for c in lib.find("cell")]
    for cell in BENCH_CELLS:
        if cell not in names:
            out.cmp(cell, "-", "cell", "-", "absent", "simulated", "present", False)
    for lc in lib.find("cell"):
        cell = lc.name
        if cell not in BENCH_CELLS:
            timed = any(p.find("timing") for p in lc.find("pin"))
            if timed:
                out.cmp(cell, "-", "cell", "-", "timed", "no bench", "benched", False)
            continue
        s = sims.get(cell)
        if s is None:
            out.cmp(cell, "-", "timing", "-", "absent", "expected", "present", False)
            continue
        vdd = corner.vdd
        if s.plan.kind == "tie":
            _tie(out, lc, s)
            continue
        _arcs(out, lc, s, th, vdd)
        _leakage(out, lc, s)
        _max_cap(out, lc, s, th, limit)
        kind = s.plan.kind
        if kind in DIVS:
            _clock(out, lc, s, th)
        if kind == "div2r":
            _reset(out, lc, s, th, vdd)
        elif kind in COMB:
            inp = PINS[kind][0]
            mt = _float(_pin(lc, inp), "max_transition")
            bound = max(s.plan.slews)
            out.cmp(cell, inp, "max_transition", "table_bound", mt, bound, "lib<=sim",
                    mt is not None and mt <= bound * (1 + 1e-6))
    return out.lines


# ------------------------------------------------------------------- check ---

def load(path) -> Group:
    path = Path(path)
    if not path.is_file():
        raise XsimError(f"no such Liberty file: {path}")
    try:
        return read(path)
    except (ParseError, IndexError, ValueError) as e:
        raise XsimError(f"{path}: not a readable Liberty file ({e})") from None


def check(path, corner_key=None, jobs=2, run_root=RUN_ROOT, log=None) -> list[Line]:
    """Every comparison for the Liberty file at `path` (simulations memoized)."""
    lib = load(path)
    corner = expected_corner(path, corner_key)
    th = Thresholds.of(lib)
    plan = make_plan(lib, corner, th)
    sims = simulate(plan, netlists(run_root), run_root, jobs, log)
    return compare(lib, corner, sims, path, th)


class _Args(argparse.ArgumentParser):
    def error(self, message):           # one line, exit 2
        print(f"error: {message}", file=sys.stderr)
        sys.exit(2)


def main(argv=None) -> int:
    ap = _Args(prog="python -m cideq.liberty.xsim", description=__doc__.split("\n\n")[0])
    ap.add_argument("lib")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time")
    ap.add_argument("--corner", choices=sorted(CORNERS), default=None,
                    help="expected corner (default: from the file name)")
    ap.add_argument("--run-dir", default=str(RUN_ROOT))
    a = ap.parse_args(argv)
    if a.jobs < 1:
        print("error: --jobs must be >= 1", file=sys.stderr)
        return 2
    try:
        lines = check(a.lib, a.corner, a.jobs, Path(a.run_dir),
                      log=lambda m: print(m, file=sys.stderr))
    except (XsimError, kit.NoKit) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for x in lines:
        print(x)
    bad = sum(not x.ok for x in lines)
    print(f"xsim: {len(lines)} comparisons, {bad} FAIL ({COUNT['runs']} ngspice runs)",
          file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
