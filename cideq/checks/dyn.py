"""cideq check dyn: clock wires running beside or over the dynamic nodes of a cell.

The rule (docs/check_dyn.md):

1. Dynamic nodes.  The cell's netlist is extracted from its layout (klayout.db LayoutToNetlist,
   the kit's connectivity: cideq.checks.netlist) and analysed at switch level
   (cideq.checks.switch): in each clock phase (clock low, clock high) the clock net has its value,
   every other gate an unknown data value per net; a net is held in a phase when every assignment
   of the data gates connects it through conducting transistors to VDD, VSS or a net the phase
   forces.  A dynamic node is a net read by a gate (or the cell's output) that some phase leaves
   not held.  A static cell (every net with a pull-up or a pull-down for every input, latches
   held through their feedback inverters) has none.
2. Aggressors: the clock net (--clk) and every net the phases force to opposite values (a local
   buffered or inverted clock).  A pair counts when the aggressor's edge can disturb the node
   (switch.Analysis.exposed): the clock's own edge pushes a node toward the clock's new value, so
   a node that can float only at that value (precharged, or held there by its data until the
   edge) is not disturbed by it.
3. Coupling Cc of an aggressor to a node, from the nets' shapes (the extraction's, not labels):
   - beside: facing edges of the two nets on one layer, parallel, projecting onto each other,
     nearer than PEX.sidehalo and not shielded by another shape of that layer between them:
     Cc = PEX.<layer>.sidewall × run / (separation + PEX.<layer>.sidewall_offset) (the kit's Magic
     sidewall model, nominal); on GatPoly outside the channel and on every metal;
   - over/under: the two nets' shapes overlapping on adjacent layers of the stack (Activ or
     GatPoly under Metal1, Metal1 under Metal2, ...): Cc = PEX.<upper>/<lower>.overlap × area
     (parallel plate; the kit's Magic table, nominal).
4. C(node) = the node's capacitance in the Magic extraction of the cell (cideq.sim.extract
   magic_extract, cthresh 0: every capacitor on the node, to the substrate and to every other
   net) + the capacitance of its own transistor terminals from the kit's PSP parameters at mos_ss:
   gates C_ox W L (C_ox = MOS.<dev>.epsroxo ε0 / MOS.<dev>.toxo), sources and drains
   MOS.<dev>.cjorbot × area + MOS.<dev>.cjorsti × perimeter (zero bias).
5. Rule dyn.a: Cc / C(node) of every aggressor–node pair at most dyn.ratio_limit, the ratio at
   which one clock edge moves the node by dyn.fraction of VDD at ss 125 °C (bench/dyn_limit.py).
   A finding is one marker holding every run of the pair (facing gaps and overlaps), its text
   names both nets and the ratio against the limit.

A cell with a dynamic node and no net of the clock's name is bad input (exit 2): its phases are
unknown.  Magic runs only for cells that have a dynamic node with a clock wire near it.
"""
import re
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import kit
from ..rules import PEX_ADJACENT, Rules
from .base import BadInput, Layers, Report, default_report, load
from . import netlist, switch

EPS0 = 8.8541878128e-12          # F/m, vacuum permittivity (a physical constant)
FF_PER_UM2 = 1e3                 # F/m² in fF/µm²
FF_PER_UM = 1e9                  # F/m in fF/µm
AF = 1e-3                        # aF in fF
SUPPLIES = {"VDD": 1, "VSS": 0}
SIDEWALL = [l for l in netlist.CONDUCTORS if l != "Activ"]     # the kit gives no Activ sidewall


@dataclass
class Run:
    """One stretch where an aggressor couples to a node: its marker shape and capacitance."""
    layer: str                  # "Metal1" (beside) or "Metal2/Metal1" (over/under)
    shape: db.Polygon
    cc: float                   # fF


@dataclass
class Coupling:
    aggressor: str
    node: str
    runs: list
    c_node: float = 0.0         # fF

    @property
    def cc(self):
        return sum(r.cc for r in self.runs)

    @property
    def ratio(self):
        return self.cc / self.c_node if self.c_node else float("inf")


@dataclass
class CellResult:
    name: str
    analysis: switch.Analysis   # dynamic nodes, clock followers, floating levels
    clock: str = None
    couplings: list = field(default_factory=list)
    display: dict = field(default_factory=dict)    # extracted net name -> name to show
    c_par: dict = field(default_factory=dict)      # Magic's capacitance of the node, fF
    c_dev: dict = field(default_factory=dict)      # its terminals' capacitance, fF
    spice: Path = None                             # the Magic netlist (with run_dir)
    labels: dict = field(default_factory=dict)     # extracted net name -> its name in that netlist

    def name_of(self, net):
        return self.display.get(net, net)

    @property
    def dynamic(self):
        return self.analysis.dynamic

    @property
    def follows(self):
        return self.analysis.follows


# ---------------------------------------------------------------- geometry
def conductor(ex: netlist.Extracted, net, layer, facing=False) -> db.Region:
    """A net's shapes on a conductor layer.  facing: GatPoly outside the channel only (Magic's
    sidewall excludes the gate), as every layer's sidewall is counted."""
    return ex.shapes(net, "GatPoly.field" if facing and layer == "GatPoly" else layer)


def local(L: Layers, layer, box: db.Box, facing=False) -> db.Region:
    """Every shape of a conductor layer in box (merged; facing GatPoly: off Activ), read through
    the layout's own index: no pass over the whole layout per node."""
    def get(name):
        li = L.ly.find_layer(*L.R.layer(name))
        reg = db.Region(L.cell.begin_shapes_rec_overlapping(li, box)) if li is not None else db.Region()
        return reg.merged() & db.Region(box)
    reg = get(layer)
    return reg - get("Activ") if facing and layer == "GatPoly" else reg


def _owner(shapes: dict, e: db.Edge):
    """The net of `shapes` ({net: Region}) whose boundary holds edge e (nets do not touch)."""
    c = db.Box(e.p1, e.p2).center()
    probe = db.Region(db.Box(c.x - 1, c.y - 1, c.x + 1, c.y + 1))
    return next((n for n, reg in shapes.items() if not reg.interacting(probe).is_empty()), None)


def sidewall_cc(R: Rules, layer, run_nm, sep_nm):
    """fF of two facing edges of `layer`, run and separation in nm (the kit's Magic model)."""
    c, off = R(f"PEX.{layer}.sidewall"), R(f"PEX.{layer}.sidewall_offset")
    return c * run_nm * 1e-3 / (sep_nm * 1e-3 + off) * AF


def unshielded(ep: db.EdgePair, others: db.Region) -> int:
    """The length (nm) of the first edge of a facing pair that no shape of `others` shields: a
    shape in the gap between the edges shields the stretch it spans along them (Manhattan pairs;
    a slanted pair keeps the gap's free area fraction)."""
    gap = db.Region(ep.polygon(0))
    block = others & gap
    e = ep.first
    if block.is_empty():
        return e.length()
    if e.dx() and e.dy():
        return round(e.length() * (gap - block).area() / max(gap.area(), 1))
    lo, hi = sorted((e.p1.x, e.p2.x) if e.dy() == 0 else (e.p1.y, e.p2.y))
    spans = sorted((b.left, b.right) if e.dy() == 0 else (b.bottom, b.top)
                   for b in (p.bbox() for p in block.each()))
    free, at = 0, lo
    for a, z in spans:
        free += max(0, min(a, hi) - at)
        at = max(at, z)
    return free + max(0, hi - at)


def beside(R: Rules, layer, node: db.Region, aggr: dict, layer_shapes: db.Region):
    """{aggressor: [Run]} of the aggressors' edges facing node's on one layer: parallel, projecting
    onto each other, nearer than PEX.sidehalo, the stretches no shape of the layer (another net's,
    the node's own or an aggressor's) shields (aggr: {net: Region on this layer}; layer_shapes:
    the layer's shapes near the node, any net)."""
    theirs = db.Region()
    for reg in aggr.values():
        theirs += reg
    out = {}
    if node.is_empty() or theirs.is_empty():
        return out
    pairs = node.separation_check(theirs, R.nm("PEX.sidehalo"), False, db.Region.Projection,
                                  None, None, None, False)
    blockers = layer_shapes + node + theirs
    for ep in pairs.each():
        run = unshielded(ep, blockers)
        if run:
            out.setdefault(_owner(aggr, ep.second), []).append(
                Run(layer, ep.polygon(0), sidewall_cc(R, layer, run, ep.distance())))
    return out


def over(R: Rules, upper, lower, node: dict, aggr: dict):
    """Runs where aggr's shapes on one of two adjacent layers overlap node's on the other
    (node, aggr: {layer: Region})."""
    c = R(f"PEX.{upper}/{lower}.overlap")
    out = []
    for a, b in ((aggr[upper], node[lower]), (node[upper], aggr[lower])):
        for p in (a & b).each():
            out.append(Run(f"{upper}/{lower}", p, c * p.area() * 1e-6 * AF))
    return out


def reach(ex, R: Rules, net) -> db.Box:
    """The box of a net's conductors grown by PEX.sidehalo: nothing outside it couples to the net."""
    box = db.Box()
    for layer in netlist.CONDUCTORS:
        box += conductor(ex, net, layer).bbox()
    return box.enlarged(R.nm("PEX.sidehalo"), R.nm("PEX.sidehalo")) if not box.empty() else box


def couplings(ex, L: Layers, R: Rules, node, aggressors):
    """[Coupling] of every aggressor with a run beside or over node (without C(node))."""
    near = db.Region(reach(ex, R, node))
    runs = {a: [] for a in aggressors}
    for layer in SIDEWALL:
        mine = conductor(ex, node, layer, facing=True)
        if mine.is_empty():
            continue
        theirs = {a: conductor(ex, a, layer, facing=True) & near for a in aggressors}
        for a, found in beside(R, layer, mine, theirs, local(L, layer, near.bbox(), facing=True)).items():
            runs[a] += found
    shapes = lambda net: {l: conductor(ex, net, l) for l in netlist.CONDUCTORS}
    mine = shapes(node)
    for a in aggressors:
        theirs = shapes(a)
        for upper, lower in PEX_ADJACENT:
            runs[a] += over(R, upper, lower, mine, theirs)
    return [Coupling(a, node, runs[a]) for a in aggressors if runs[a]]


# ---------------------------------------------------------------- C(node)
def device_cap(ex, R: Rules, net):
    """fF of a net's own transistor terminals: gates C_ox W L, sources and drains cjorbot × area +
    cjorsti × perimeter, with the kit's PSP parameters at mos_ss (rows MOS.*)."""
    total = 0.0
    for dev, term, p in ex.devices_on(net):
        m = lambda name: R(f"MOS.{dev}.{name}")
        if term == "G":
            total += m("epsroxo") * EPS0 / m("toxo") * FF_PER_UM2 * p["W"] * p["L"]
        elif term in ("S", "D"):
            total += m("cjorbot") * FF_PER_UM2 * p["A" + term] + m("cjorsti") * FF_PER_UM * p["P" + term]
    return total


def _label_point(reg: db.Region):
    """A point inside reg (a vertex average of its largest trapezoid), or None."""
    best = None
    for poly in reg.each():
        for t in poly.decompose_trapezoids():
            if best is None or t.area() > best.area():
                best = t
    if best is None:
        return None
    pts = list(best.each_point())
    return db.Point(sum(p.x for p in pts) // len(pts), sum(p.y for p in pts) // len(pts))


def label_names(nets, display):
    """{net: label} for Magic: the shown name where it is a plain, unique identifier, else
    cideq_dyn_<k>."""
    out, used = {}, set()
    for k, net in enumerate(nets):
        name = display.get(net, net)
        if not re.fullmatch(r"[A-Za-z_]\w*", name) or name.lower() in used:
            name = f"cideq_dyn_{k}"
        used.add(name.lower())
        out[net] = name
    return out


def labelled_copy(ly, cell, ex, labels: dict, out: Path, R: Rules):
    """A flat copy of cell with no text but one label per net of `labels` (Metal1.text on its
    Metal1, else on its field GatPoly, else on the first metal it has), written to out."""
    copy = db.Layout()
    copy.dbu = ly.dbu
    top = copy.create_cell(cell.name)
    top.copy_tree(cell)
    top.flatten(-1, True)
    for li in copy.layer_indexes():
        texts = [s for s in top.shapes(li).each() if s.is_text()]
        for s in texts:
            top.shapes(li).erase(s)
    for net, name in labels.items():
        for layer, text_layer in [("Metal1", "Metal1.text"), ("GatPoly", "GatPoly")] + \
                [(m, f"{m}.text") for m in netlist.METALS[1:]]:
            pt = _label_point(conductor(ex, net, layer, facing=True))
            if pt is not None:
                top.shapes(copy.layer(*R.layer(text_layer))).insert(db.Text(name, db.Trans(pt.x, pt.y)))
                break
        else:
            raise BadInput(f"{cell.name}: net {name} has no metal or poly to label for Magic")
    copy.write(str(out))
    return out


def magic_caps(spice: Path, names) -> dict:
    """{name: fF} of every capacitor of the Magic netlist touching each of `names`."""
    total = {n: 0.0 for n in names}
    unit = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "": 1e15}
    for line in Path(spice).read_text().splitlines():
        w = line.split()
        if len(w) >= 4 and w[0][:1].upper() == "C":
            m = re.fullmatch(r"([0-9.eE+-]+)([afpn]?)", w[3])
            val = float(m.group(1)) * unit[m.group(2)]
            for n in set(w[1:3]) & set(total):
                total[n] += val
    return total


def extracted_caps(ly, cell, ex, R: Rules, nets, run_dir: Path):
    """{net: fF} from Magic (cideq.sim.extract.magic_extract) of a flat, relabelled copy, and the
    netlist's path.  Every net asked for must come back under its label."""
    from ..sim.extract import magic_extract
    ports = [n for n in ex.labelled() if ex.net(n) is not None]
    labels = label_names(list(dict.fromkeys(ports + list(nets))), ex.names)
    gds = labelled_copy(ly, cell, ex, labels, run_dir / f"{cell.name}.gds", R)
    spice = magic_extract(gds, cell.name, run_dir=run_dir)
    got = magic_caps(spice, labels.values())
    text = spice.read_text()
    for net in nets:
        if not re.search(rf"(?<!\S){re.escape(labels[net])}(?!\S)", text):
            raise BadInput(f"{cell.name}: Magic and the kit's connectivity disagree on net "
                           f"{labels[net]} (its label is not a net of {spice.name})")
    return {net: got[labels[net]] for net in nets}, spice, labels


# ---------------------------------------------------------------- the cell
def analyse_cell(ly, cell, R: Rules, clk="CK", run_dir: Path = None, cdl_dir=netlist.CDL_DIR,
                 every_node=False):
    """Dynamic nodes, aggressors and every aggressor–node coupling with C(node) of one top cell.
    run_dir: keep Magic's files there (default: a temporary folder); every_node: C(node) of every
    dynamic node, coupled or not (the limit's bench)."""
    ex = netlist.extract(ly, cell, R, cdl_dir)
    labelled = ex.labelled()
    supplies = {n: SUPPLIES[netlist.base_name(n)] for n in labelled if netlist.base_name(n) in SUPPLIES}
    clocks = {n for n in labelled if netlist.base_name(n) == clk}
    an = switch.analyse(ex.switches(), supplies, clocks, labelled, clk)
    if an.dynamic and not clocks:
        names = ", ".join(sorted(ex.display(n) for n in an.dynamic))
        raise BadInput(f"{cell.name}: dynamic node(s) {names} but no net labelled {clk}: "
                       f"name its clock net with --clk")
    res = CellResult(cell.name, an, clk, display=dict(ex.names))
    L = Layers(ly, cell, R)
    boxes = {n: reach(ex, R, n) for n in set(an.dynamic) | an.follows}
    for node in sorted(an.dynamic):
        near = [a for a in sorted(an.follows) if an.exposed(node, a) and boxes[node].overlaps(boxes[a])]
        res.couplings += couplings(ex, L, R, node, near) if near else []
    nodes = sorted(an.dynamic) if every_node else sorted({c.node for c in res.couplings})
    if not nodes:
        return res
    with tempfile.TemporaryDirectory(prefix="cideq_dyn_") as tmp:
        where = Path(run_dir) if run_dir else Path(tmp)
        where.mkdir(parents=True, exist_ok=True)
        res.c_par, spice, labels = extracted_caps(ly, cell, ex, R, nodes, where)
        res.spice = spice if run_dir else None
        res.labels = labels
    res.c_dev = {n: device_cap(ex, R, n) for n in nodes}
    for c in res.couplings:
        c.c_node = res.c_par[c.node] + res.c_dev[c.node]
    return res


def coupling_limit(R: Rules, rep: Report, res: CellResult):
    """Rule dyn.a: every aggressor–node pair couples at most dyn.ratio_limit of the node's
    capacitance; one finding per pair, its marker every run, its text both nets, the ratio against
    the limit and Cc by layer (the number of runs in brackets)."""
    limit = R("dyn.ratio_limit")
    for c in res.couplings:
        if c.ratio > limit:
            by = {}
            for r in c.runs:
                by.setdefault(r.layer, []).append(r.cc)
            runs = ", ".join(f"{layer} {sum(cc):.4f} fF ({len(cc)})" for layer, cc in by.items())
            rep.flag_rule("dyn.a", res.name, [r.shape for r in c.runs], one_item=True,
                          note=f"{res.name_of(c.aggressor)} / {res.name_of(c.node)}: Cc / C(node) = "
                               f"{c.cc:.4f} / {c.c_node:.4f} fF = {c.ratio:.4f} > "
                               f"{R.text('dyn.ratio_limit')} (dyn.ratio_limit); runs: {runs}")


LEVEL = {0: "0", 1: "1", None: "any level"}


def summary(res: CellResult) -> str:
    """'cell: dynamic nodes A (CK high, floats at 1: not exposed to CK), QB (CK low, floats at 0 or
    1)' or 'cell: no dynamic node'; a node no clock's edge can disturb says so."""
    if not res.dynamic:
        return f"{res.name}: no dynamic node"

    def one(n):
        phases = "; ".join(f"{p}, floats at {' or '.join(sorted(LEVEL[v] for v in res.analysis.levels[n][p]))}"
                           for p in res.dynamic[n])
        hit = any(res.analysis.exposed(n, c) for c in res.analysis.clocks)
        return f"{res.name_of(n)} ({phases}{'' if hit else f': not exposed to {res.clock}'})"
    return f"{res.name}: dynamic nodes " + ", ".join(one(n) for n in sorted(res.dynamic, key=res.name_of))


def run(gds: Path, cell_name=None, report: Path = None, clk="CK", quiet=False, results=None):
    """Check every top cell of gds (or one); write the report; return the number of findings
    (with quiet=True: {rule: count}, printing nothing).  results: a list that receives each
    cell's CellResult."""
    kit.root()                                     # Magic's tech and the PSP rows: no kit, no check
    R = Rules()
    ly = load(gds, R)
    cells = [ly.cell(cell_name)] if cell_name else list(ly.top_cells())
    if cell_name and cells[0] is None:
        raise BadInput(f"{gds}: no cell named {cell_name}")
    if not cells:
        raise BadInput(f"{gds}: no top cell")
    rep = Report("cideq check dyn", gds, ly, rules=R)
    lines = []
    for c in sorted(cells, key=lambda c: c.name):
        res = analyse_cell(ly, c, R, clk)
        coupling_limit(R, rep, res)
        lines.append(summary(res))
        if results is not None:
            results.append(res)
    rep.db.description = "; ".join(lines)
    path = rep.save(Path(report) if report else default_report(gds, "dyn"))
    if quiet:
        return dict(rep.counts)
    for line in lines:
        print(line)
    for rule, n in sorted(rep.counts.items()):
        if n:
            print(f"{rule}: {n}")
    print(f"cideq check dyn: {len(cells)} cell(s), {rep.total()} finding(s), report {path}")
    return rep.total()
