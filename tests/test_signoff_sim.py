"""Post-layout: Magic extraction of the TSPC divide-by-2, then ngspice at tt/27 °C/1.2 V and
ss/125 °C/1.08 V against the Verilog model, and the kit flip-flop in the same bench.

Figures go to build/reports/div2_figures.csv; a figure below the kit flip-flop must be
a row of tests/unmet.csv (and a met one must not be)."""
import csv
from pathlib import Path

import pytest

from cideq.sim import bench, report
from cideq.sim.extract import magic_extract

ROOT = Path(__file__).resolve().parent.parent
PINS = "CK=ck Q=q VDD=vdd VSS=vss"
CELL = "cideq_tspc_div2"


@pytest.fixture(scope="module")
def tspc_pex(lib_gds):
    return magic_extract(lib_gds.parent / "tspc_div2.gds", CELL)


@pytest.fixture(scope="module")
def figures(tspc_pex):
    model, module = bench.default_model(CELL)
    ours = report.figures(tspc_pex, CELL, PINS, CELL + ".pex", 2, model, module)
    kit_pex = magic_extract(report.kit.path(report.kit.STDCELL_GDS), report.DFRBP)
    theirs = report.figures(kit_pex, report.DFRBP, report.DFRBP_PINS, report.DFRBP + ".pex", 2)
    out = ROOT / "build" / "reports" / "div2_figures.csv"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join([report.HEADER, report.csv_row(CELL, "extracted", ours),
                              report.csv_row(report.DFRBP, "extracted", theirs)]) + "\n")
    return ours, theirs


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_q_sequence_equals_the_model_at_4ghz(tspc_pex, corner):
    model, module = bench.default_model(CELL)
    assert bench.divides(tspc_pex, CELL, PINS, *bench.CORNERS[corner], 4e9, model=model,
                         module=module, label=CELL + ".pex")


def unmet_rows():
    with open(ROOT / "tests" / "unmet.csv", newline="") as f:
        return {r["figure"]: r for r in csv.DictReader(f)}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_toggle_rate_against_the_kit_flip_flop(figures, corner):
    ours, theirs = figures
    key = f"fmax_{corner}"
    assert theirs[key] is not None, "the kit flip-flop bench failed"
    name = f"{CELL} {key} (extracted)"
    below = ours[key] is None or ours[key] < theirs[key]
    assert below == (name in unmet_rows()), (
        f"{name}: {ours[key]} Hz against kit {theirs[key]} Hz; tests/unmet.csv must list it "
        f"exactly when it is below")


def test_divides_at_4ghz_with_energy(figures):
    ours, _ = figures
    assert ours["divides"] and 0 < ours["energy"] < 1e-12
