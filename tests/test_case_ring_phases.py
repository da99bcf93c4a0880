"""shared/cases/c-ring-phases (issue 18): every NMOS that cideq_msr_div2 gates with the clock or
with a net that follows it (ckb = !CK, ckp = !ckb) sits in a closed, tied ptap ring, or
`cideq check tall build/lib.gds` reports it with a tall.c marker exactly on its gate.  The copy
of the case is tests/fixtures/c-ring-phases (equal to ../shared/cases/c-ring-phases where that
lies beside the clone)."""
import csv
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
