"""shared/cases/c-ring-phases (issue 18): every NMOS that cideq_msr_div2 gates with the clock or
with a net that follows it (ckb = !CK, ckp = !ckb) sits in a closed, tied ptap ring, or
`cideq check tall build/lib.gds` reports it with a tall.c marker exactly on its gate.  The copy
of the case is tests/fixtures/c-ring-phases (equal to ../shared/cases/c-ring-phases where that
lies beside the clone)."""
import csv
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

import lyrdb
from cideq.checks import netlist, tall
from cideq.checks.base import Layers, load
from cideq.rules import Rules

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "fixtures" / "c-ring-phases"

with open(CASE / "expected.csv", newline="") as f:
    ROWS = list(csv.DictReader(f))


def _cdl_nmos(cell):
    """{device: gate net} of the NMOS of cdl/<cell>.cdl."""
    out = {}
    for line in (ROOT / "cdl" / f"{cell}.cdl").read_text().splitlines():
        w = line.split()
        if len(w) >= 6 and w[0].upper().startswith("M") and w[5] == "sg13_lv_nmos":
            out[w[0]] = w[2]
    return out


def test_case_rows_name_every_clocked_nmos_of_the_schematic():
    for cell in {r["cell"] for r in ROWS}:
        nets = {r["gate net"] for r in ROWS if r["cell"] == cell}
        cdl = _cdl_nmos(cell)
        assert {d for d, g in cdl.items() if g in nets} == \
            {r["device (cdl/)"] for r in ROWS if r["cell"] == cell}
        for r in ROWS:
            if r["cell"] == cell:
                assert cdl[r["device (cdl/)"]] == r["gate net"]


@pytest.fixture(scope="module")
def findings(lib_gds, tmp_path_factory):
    rep = tmp_path_factory.mktemp("ring_phases") / "lib.tall.lyrdb"
    tall.run(lib_gds, report=rep, quiet=True)
    return lyrdb.items(rep)


@pytest.mark.parametrize("cell", sorted({r["cell"] for r in ROWS}))
def test_every_clock_phase_nmos_is_ringed_or_flagged(lib_gds, findings, cell):
    """Each NMOS gate on a row's net (as many as the schematic has NMOS on that net): inside a
    closed, tied ring, or exactly one tall.c marker equal to its gate; no other tall.c marker
    in the cell."""
    R = Rules()
    ly = load(lib_gds, R)
    c = ly.cell(cell)
    L = Layers(ly, c, R)
    ex = netlist.extract(ly, c, R)
    inside = tall.ring_insides(L, R)
    cdl = _cdl_nmos(cell)
    mine = [(note, shape) for rule, cname, note, shape in findings
            if rule == "tall.c" and cname == cell]
    used = 0
    for net in sorted({r["gate net"] for r in ROWS if r["cell"] == cell}):
        name = next(n for n in (x.expanded_name() for x in ex.nets()) if ex.display(n) == net)
        gates = list(L.ngate.interacting(ex.shapes(name, "GatPoly")).each())
        assert len(gates) == sum(1 for g in cdl.values() if g == net), (net, len(gates))
        for gp in gates:
            g = db.Region(gp)
            if g.inside(inside).count() == 1:
                continue
            hit = [note for note, shape in mine if (shape ^ g).is_empty()]
            assert len(hit) == 1 and net in hit[0], \
                f"{cell}: NMOS gate on {net} at {gp.bbox()} neither in a ring nor flagged exactly"
            used += 1
    assert used == len(mine), f"{cell}: tall.c markers on other gates: {[n for n, _ in mine]}"


def _ringed_cells(lib_gds):
    """The library cells that have a ptap guard ring (the template's mark of clocked NMOS)."""
    ly = db.Layout()
    ly.read(str(lib_gds))
    R = Rules()
    return sorted(c.name for c in ly.top_cells()
                  if c.name.startswith("cideq_") and tall.has_ring(Layers(ly, c, R), R))


@pytest.mark.parametrize("cell", ["cideq_msr_div2", "cideq_tspc_div2", "cideq_tspc_div2_2", "cideq_tspc_div23"])
def test_a_cut_ring_gives_one_finding_per_clocked_gate(lib_gds, tmp_path, cell):
    """docs/template.md, tall.c: one finding per NMOS gate of the clock or of a net that follows
    it outside a closed ring, its marker that gate, its note the net.  Each ringed cell, flattened,
    with its ring's top bar cut by one grid step of Activ: every clocked NMOS of its schematic is
    outside, and the report holds exactly one tall.c item per such gate (cideq_msr_div2: CK 1,
    ckb 3, ckp 2, as cdl/ has them)."""
    import damage_tall
    assert cell in _ringed_cells(lib_gds)
    ly, top = damage_tall.lone(lib_gds, cell, f"{cell}_cut")
    top.name = cell             # the cell's own name: its nets named from cdl/
    damage_tall.ring_cut("top", "in", ly, top, True)
    gds, _ = damage_tall.save(ly, top, tmp_path / f"{cell}_cut.gds")
    rep = tmp_path / "cut.lyrdb"
    tall.run(gds, report=rep, quiet=True)
    found = lyrdb.items(rep)
    assert {f[0] for f in found} == {"tall.c"}, sorted({f[0] for f in found})
    R = Rules()
    lc = db.Layout()
    lc.read(str(gds))
    L = Layers(lc, lc.cell(cell), R)
    assert tall.ring_insides(L, R).is_empty()
    phases = tall.clock_phases(L, R, "CK")
    cdl = _cdl_nmos(cell)
    want = 0
    for net, poly in phases.items():
        gates = list(L.ngate.interacting(poly).each())
        assert len(gates) == sum(1 for g in cdl.values() if g == net), (net, len(gates))
        for gp in gates:
            hit = [note for _, _, note, shape in found if (shape ^ db.Region(gp)).is_empty()]
            assert len(hit) == 1 and hit[0].split()[0] == net, (net, gp.bbox(), hit)
        want += len(gates)
    assert len(found) == want == sum(1 for g in cdl.values() if g in phases), \
        (cell, len(found), want, sorted(phases))
    if cell == "cideq_msr_div2":
        assert sorted(Counter(n.split()[0] for _, _, n, _ in found).items()) == [("CK", 1), ("ckb", 3), ("ckp", 2)]
