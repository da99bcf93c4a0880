#!/usr/bin/env python3
"""The coupling limit of `cideq check dyn` (rule-table row dyn.ratio_limit): prints it.

    .venv/bin/python bench/dyn_limit.py [--gds build/lib.gds] [--folder build/run/dyn_limit]

For every dynamic node of every cell of the library, found by the check's own rule
(cideq.checks.dyn.analyse_cell), at ss, 125 °C, VDD 1.08 V (the slow corner of the divider
bench, cideq.sim.divbench.CORNERS):

- the cell as the check extracts it (Magic, pre_layout=0, its nets named; dynamic/<cell>.spice)
  and the node's C(node) as the check computes it (Magic's capacitance + its terminals);
- COPIES copies of the cell in one deck (bench/dyn_limit.sp.tmpl) share one clock CK, a square
  wave of period PERIOD with divbench.EDGE (20 ps) edges; copy i has a capacitor cc_i from CK to
  the node, copy 0 none; every Q drives CLOAD;
- the disturbance of copy i at an edge that starts a phase in which the node is dynamic: the
  node's step across that edge (BEFORE it starts to AFTER before the next edge) minus copy 0's
  step at the same edge; the node's disturbance is the largest over the edges after SKIP cycles
  (the divider runs, so the node floats at either level at some of them);
- cc* where the disturbance reaches dyn.fraction × VDD, interpolated linearly between the copies
  of a coarse and then a fine grid of coupling ratios (none when the node's disturbance stays
  below it up to the coarse grid's largest ratio: its push is bled back, e.g. a node pushed past
  VDD through the clocked PMOS that held it, or the node is still held during the edge);
- r* = cc* / (C(node) + cc*): the ratio the check computes for a clock wire of capacitance cc*
  beside the node (the wire adds cc* to the node's extracted capacitance).

A floating node coupled by an ideal divider moves by ratio × VDD: r* = dyn.fraction.  The bench
measures how far the real node (nonlinear junction and gate capacitance, the devices that hold
it through the edge) and the check's C(node) estimate depart from that.  The limit is the
smallest r* over every node, rounded down to 3 decimals (the row's value).  Prints a Markdown
table and the limit; a node whose disturbance does not reach the fraction in the grid, or copies
that fall out of step (the disturbance flips the divider), stop the bench.
"""
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cideq import kit                                   # noqa: E402
from cideq.checks import dyn                           # noqa: E402
from cideq.checks.base import load                     # noqa: E402
from cideq.rules import Rules                          # noqa: E402
from cideq.sim import divbench                         # noqa: E402

TEMPLATE = ROOT / "bench" / "dyn_limit.sp.tmpl"
CORNER, TEMP = "ss", 125.0
PERIOD = 2e-9                  # s: each phase 1 ns, long against the edge, short against leakage
CYCLES = 8
SKIP = 2                       # cycles before the first measured edge (the start-up state)
BEFORE = 5e-12                 # s before the edge starts
AFTER = 100e-12                # s before the next edge: the node has settled, or is held again
STEP_DIV = 1000                # maximum step PERIOD / STEP_DIV (KIT_NOTES: T/1000 or Gear)
CLOAD = 14e-15                 # F on each Q: about four cideq_inv_1 inputs (C_ox W L of N + P)
COPIES = 11
COARSE = (0.0, 0.20)           # coupling ratios of the first grid (copy 0 is always cc = 0)
FINE = 0.01                    # the second grid: crossing ± FINE


def subckt(spice: Path, cell, ports):
    """The Magic subcircuit of cell with every net of `ports` made a port (appended)."""
    text = spice.read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b([^\n]*)$", text, re.M | re.I)
    have = m.group(1).split()
    extra = [p for p in ports if p not in have]
    body = text[m.start():text.index(".ends", m.end()) + len(".ends")]
    return body.replace(m.group(0), m.group(0) + "".join(f" {p}" for p in extra), 1), have + extra


def copy_lines(cell, ports, labels, node, ccs):
    """X<i> copies: VDD -> vdd, VSS -> 0, CK -> ck, the node -> n<i>, Q -> q<i> (CLOAD), any other
    port its own net; Cadd<i> from ck to n<i>."""
    lines = []
    for i, cc in enumerate(ccs):
        conn = {labels["VDD"]: "vdd", labels["VSS"]: "0", labels["CK"]: "ck", node: f"n{i}"}
        nets = [conn.get(p, f"{p.lower()}{i}") for p in ports]
        lines.append(f"X{i} {' '.join(nets)} {cell}")
        if "Q" in ports:
            lines.append(f"Cq{i} q{i} 0 {CLOAD:.6e}")
        if cc > 0:
            lines.append(f"Cadd{i} ck n{i} {cc:.6e}")
    return lines


def deck(cell, sub, lines, node, vdd, ncopies):
    models, _ = divbench.CORNERS[CORNER]
    subs = dict(cell=cell, node=node, copies_n=ncopies, edge=f"{divbench.EDGE:.6e}",
                period=f"{PERIOD:.6e}", cload=f"{CLOAD:.6e}", moslib=kit.path(kit.MOS_LIB),
                corner=models, temp=f"{TEMP:g}", options=divbench.OPTIONS, subckt=sub,
                vdd=f"{vdd:g}", td=f"{PERIOD / 2:.6e}", pw=f"{PERIOD / 2 - divbench.EDGE:.6e}",
                copies="\n".join(lines), step=f"{PERIOD / STEP_DIV:.6e}",
                tstop=f"{CYCLES * PERIOD:.6e}",
                vectors=" ".join(["v(ck)"] + [f"v(n{i})" for i in range(ncopies)]))
    return re.sub(r"\$\{(\w+)\}", lambda m: str(subs[m.group(1)]), TEMPLATE.read_text())


def phase_edges(phases, clk):
    """Start times of every measured edge that begins one of `phases` ('CK high': rising,
    'CK low': falling).  The source rises at PERIOD/2 + k PERIOD and falls at (k + 1) PERIOD."""
    out = []
    for k in range(SKIP, CYCLES - 1):
        if f"{clk} high" in phases:
            out.append(PERIOD / 2 + k * PERIOD)
        if f"{clk} low" in phases:
            out.append((k + 1) * PERIOD)
    return sorted(out)


def disturbances(data, ncopies, edges):
    """Per copy: the largest |step of copy i - step of copy 0| over the edges (V)."""
    t = data["time"]

    def step(i, e):
        v = data[f"v(n{i})"]
        return divbench.interp(t, v, e + PERIOD / 2 - AFTER) - divbench.interp(t, v, e - BEFORE)
    return [max(abs(step(i, e) - step(0, e)) for e in edges) for i in range(ncopies)]


def in_step(data, ncopies, edges, vdd):
    """Every copy on the same side of VDD/2 as copy 0 before every edge (no copy flipped)."""
    t = data["time"]
    side = lambda i, e: divbench.interp(t, data[f"v(n{i})"], e - BEFORE) > vdd / 2
    return all(side(i, e) == side(0, e) for i in range(ncopies) for e in edges)


def crossing(ratios, dist, level):
    """The ratio where dist first reaches level (linear between grid points), or None."""
    for (r0, d0), (r1, d1) in zip(zip(ratios, dist), zip(ratios[1:], dist[1:])):
        if d0 < level <= d1:
            return r0 + (level - d0) * (r1 - r0) / (d1 - d0)
    return None


def measure(res, node, ratios, folder: Path, vdd, tag):
    """The node's disturbance (V) in copies coupled to CK at each coupling ratio of `ratios`
    (r = cc / (C(node) + cc)), from one deck in folder/<cell>_<node>_<tag>."""
    label = res.labels[node]
    c_node = res.c_par[node] + res.c_dev[node]
    sub, ports = subckt(res.spice, res.name, [res.labels[n] for n in res.labels])
    edges = phase_edges(res.dynamic[node], "CK")
    ccs = [0.0] + [c_node * r / (1 - r) * 1e-15 for r in ratios]
    data = divbench.run_deck(folder / f"{res.name}_{label}_{tag}",
                             deck(res.name, sub, copy_lines(res.name, ports, res.labels, label, ccs),
                                  label, vdd, len(ccs)))
    if not in_step(data, len(ccs), edges, vdd):
        raise RuntimeError(f"{res.name} {label}: a copy fell out of step ({tag})")
    return disturbances(data, len(ccs), edges)[1:]


def node_limit(res, node, folder: Path, vdd, fraction):
    """(cc* in fF, r*, largest disturbance in V on the coarse grid); cc* and r* are None when
    the node's disturbance stays below the fraction up to the coarse grid's largest ratio (its
    push is bled back, or the node is still held during the edge)."""
    level = fraction * vdd
    lo, hi = COARSE
    for grid in ("coarse", "fine"):
        ratios = [lo + (hi - lo) * i / (COPIES - 2) for i in range(COPIES - 1)]
        dist = measure(res, node, ratios, folder, vdd, grid)
        worst = worst if grid == "fine" else max(dist)
        r = crossing(ratios, dist, level)
        if r is None and grid == "coarse":
            return None, None, worst
        if r is None:
            raise RuntimeError(f"{res.name} {res.labels[node]}: the fine grid {ratios[0]:.4f}.."
                               f"{ratios[-1]:.4f} misses the crossing the coarse grid found")
        lo, hi = max(0.0, r - FINE), r + FINE
    c_node = res.c_par[node] + res.c_dev[node]
    return c_node * r / (1 - r), r, worst


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--gds", default=str(ROOT / "build" / "lib.gds"))
    ap.add_argument("--folder", default=str(ROOT / "build" / "run" / "dyn_limit"))
    a = ap.parse_args(argv)
    R = Rules()
    fraction = R("dyn.fraction")
    _, vdd = divbench.CORNERS[CORNER]
    folder = Path(a.folder)
    ly = load(Path(a.gds), R)
    rows = []
    for cell in sorted(ly.top_cells(), key=lambda c: c.name):
        res = dyn.analyse_cell(ly, cell, R, run_dir=folder / "dynamic" / cell.name, every_node=True)
        for node in sorted(res.dynamic, key=res.name_of):
            c_node = res.c_par[node] + res.c_dev[node]
            cc, r, worst = node_limit(res, node, folder, vdd, fraction)
            exposed = "yes" if any(res.analysis.exposed(node, c) for c in res.analysis.clocks) else "no"
            rows.append((cell.name, res.name_of(node), " and ".join(res.dynamic[node]), exposed,
                         res.c_par[node], res.c_dev[node], c_node, cc, r, worst))
    found = [row[8] for row in rows if row[8] is not None]
    if not found:
        raise SystemExit("no dynamic node reaches the disturbance: nothing to derive the limit from")
    print(f"coupling limit bench: {CORNER} {TEMP:g} °C VDD {vdd:g} V, CK edges "
          f"{divbench.EDGE * 1e12:g} ps, period {PERIOD * 1e9:g} ns, disturbance "
          f"{fraction:g} × VDD = {fraction * vdd * 1e3:.1f} mV\n")
    print(f"| cell | node | dynamic in | exposed to CK | C Magic (fF) | C terminals (fF) | C(node) (fF) "
          f"| cc* (fF) | r* = cc* / (C(node) + cc*) | largest disturbance up to ratio {COARSE[1]:g} (mV) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for cell, node, ph, ex, cp, cd, cn, cc, r, worst in rows:
        star = (f"{cc:.4f} | {r:.4f}" if r is not None else
                "not reached | none (the push does not stay: bled back, or held through the edge)")
        print(f"| {cell} | {node} | {ph} | {ex} | {cp:.4f} | {cd:.4f} | {cn:.4f} | {star} | {worst * 1e3:.1f} |")
    limit = math.floor(min(found) * 1000) / 1000
    print(f"\ndyn.ratio_limit = {limit:.3f}  (smallest r*, rounded down to 3 decimals; "
          f"an ideal divider gives {fraction:g})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
