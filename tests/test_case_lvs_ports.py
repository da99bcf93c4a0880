"""shared/cases/c-lvs-ports (issue 21): the per-cell LVS (cideq.signoff.lvs.lvs_tapwrapped, the
cell between two cideq_tap on build/lib.gds, the kit's run_lvs.py deep) gives NO MATCH on a
schematic whose .SUBCKT line lists two ports swapped (the wrapper instantiates the cell in its
documented pin order, not the order under test) and on a W or L one 5 nm grid step off; MATCH
on the committed schematics.  Every row of the case runs; the case's copy is
tests/fixtures/c-lvs-ports (equal to ../shared/cases/c-lvs-ports where that lies beside the
clone)."""
import csv
import re
from pathlib import Path

import pytest

from cideq.signoff import lvs

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "fixtures" / "c-lvs-ports"
CDL = ROOT / "cdl"
TAP = "cideq_tap"
RUN = ROOT / "build" / "run" / "lvs" / "case_lvs_ports"
VERDICT = 3         # the verdict's column (its header holds an unquoted comma: read by place)

with open(CASE / "expected.csv", newline="") as f:
    ROWS = list(csv.DictReader(f))


def _lvs(lib_gds, cell, cdl, tag):
    return lvs.lvs_tapwrapped(lib_gds, cell, TAP, cdl, run_dir=RUN / tag, tap_cdl=CDL / f"{TAP}.cdl")


@pytest.mark.parametrize("cell", sorted({r["cell"] for r in ROWS}))
def test_committed_schematic_matches(lib_gds, cell):
    ok, summary = _lvs(lib_gds, cell, CDL / f"{cell}.cdl", f"{cell}_committed")
    assert ok, summary


@pytest.mark.parametrize("row", ROWS, ids=lambda r: r["file"])
def test_changed_schematic_does_not_match(lib_gds, row):
    assert list(row.values())[VERDICT] == "NO MATCH"
    ok, summary = _lvs(lib_gds, row["cell"], CASE / row["file"], row["file"].removesuffix(".cdl"))
    assert not ok, f"{row['file']} ({row['change against cdl/<cell>.cdl']}): {summary}"


@pytest.mark.parametrize("cdl", sorted(CDL.glob("cideq_*.cdl")), ids=lambda p: p.stem)
def test_every_schematic_lists_its_ports_in_the_documented_order(cdl):
    """cdl/<cell>.cdl's .SUBCKT line against the generator's PINS (the Verilog and LEF order)."""
    name, pins, _ = lvs.read_subckt(cdl, cdl.stem)
    assert pins == lvs.documented_pins(cdl.stem), f"{cdl.name}: {pins}"


def test_wrapper_uses_the_documented_order(tmp_path):
    """The wrapper's cell instance lists CK Q VDD VSS whatever the .SUBCKT line under test says."""
    swapped = CASE / "cideq_tspc_div2.ports_CK_Q_swapped.cdl"
    assert lvs.read_subckt(swapped, "cideq_tspc_div2")[1][:2] == ["Q", "CK"]
    text = lvs.tapwrap_cdl("cideq_tspc_div2", swapped, TAP, tmp_path / "w.cdl").read_text()
    assert re.search(r"^XCELL CK Q VDD VSS cideq_tspc_div2__sch$", text, re.M), text
    assert ".SUBCKT cideq_tspc_div2__sch Q CK VDD VSS" in text
