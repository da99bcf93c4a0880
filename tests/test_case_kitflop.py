"""shared/cases/c-kitflop (issue 17): the kit flip-flop wired as a divider uses it -- Q_N
drives D and nothing else, FO4 on Q -- divides in the project's own bench at the case's
rates, which lie above the figure the bench reported while it loaded Q_N with four more
inverter inputs.  CI runs the case's tt and ss rows (the CI corners); its copy is
tests/fixtures/c-kitflop (equal to ../shared/cases/c-kitflop where that is laid beside the
clone).  Both benches (divbench and the independent xcheck) are checked for the wiring."""
import csv
from pathlib import Path

import pytest

from cideq.sim import divbench, sweep, xcheck
from cideq.sim.extract import subckt_ports

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "fixtures" / "c-kitflop"
CI_CORNERS = ("tt", "ss")
KIT = divbench.KIT_FF


def _rows():
    with open(CASE / "expected.csv", newline="") as f:
        return list(csv.DictReader(f))


ROWS = {r["corner"]: r for r in _rows()}


def test_case_corners_are_the_bench_corners():
    assert set(CI_CORNERS) <= set(ROWS)
    for corner, r in ROWS.items():
        models, vdd = divbench.CORNERS[corner]
        assert r["models"] == models and float(r["vdd_V"]) == pytest.approx(vdd)


def test_bench_wires_the_kit_flipflop_as_a_divider():
    """Q_N on D and nothing else, FO4 on Q only (no cideq divider's feedback is loaded)."""
    d = divbench.library_duts()[KIT]
    pins = d.pin_map
    assert pins["Q_N"] == pins["D"] == "qn" and pins["Q"] == "q"
    assert d.outputs == ("q",)


def test_bench_refuses_a_load_on_a_feedback_net():
    with pytest.raises(divbench.BenchError, match="feed back"):
        divbench.Dut(KIT, (("CLK", "ck"), ("Q", "q"), ("Q_N", "qn"), ("D", "qn")),
                     ("q", "qn"), False, "kit")


def _loaded(deck_text):
    """{net: number of cideq_inv_1 inputs on it, of the inverters on the load supply Vld}."""
    ports = [p.upper() for p in subckt_ports(divbench.netlist(divbench.INV), divbench.INV)]
    out = {}
    for line in deck_text.splitlines():
        w = line.split()
        if len(w) != len(ports) + 2 or not w[0].upper().startswith("X") or w[-1] != divbench.INV:
            continue
        nets = dict(zip(ports, (n.lower() for n in w[1:-1])))
        if nets["VDD"] == "vld":
            out[nets["A"]] = out.get(nets["A"], 0) + 1
    return out


def test_both_benches_load_q_only(kit_root, lib_gds):
    """The decks as run: four inverter inputs on q, none on qn, in the project's bench and in
    the independent one."""
    d = divbench.library_duts()[KIT]
    main = divbench.deck(d, (1, 1), "tt", 27.0, 1e9)
    x = xcheck.divider_deck(xcheck.dut(KIT), "tt", 27.0, 1e9, (1, 1))
    for name, text in (("divbench", main), ("xcheck", x)):
        assert _loaded(text) == {"q": divbench.LOADS}, f"{name}: loads {_loaded(text)}"


@pytest.mark.parametrize("corner", CI_CORNERS)
def test_kit_flipflop_divides_at_the_case_rate(kit_root, lib_gds, corner):
    r = ROWS[corner]
    f = float(r["divides_at_GHz"]) * 1e9
    temp = float(r["temp_C"])
    assert divbench.divides_at(divbench.dut(KIT), corner, temp, f), \
        f"{KIT} (Q_N->D only, FO4 on Q) does not divide at {f / 1e9:g} GHz, {corner} {temp:g} C"


@pytest.mark.parametrize("corner", sorted(ROWS))
def test_report_is_not_below_the_case_rate(corner):
    """The committed report's figure for the flip-flop lies above every rate the case says it
    divides at (all three corners; the simulation runs at tt and ss)."""
    r = ROWS[corner]
    got = sweep._get(sweep.read_report(ROOT / sweep.REPORT), KIT, corner, float(r["temp_C"]),
                     "fmax_GHz")
    assert got and float(got) >= float(r["divides_at_GHz"]), \
        f"reports/temp_sweep.csv: {KIT} {corner} {r['temp_C']} C fmax {got} GHz, below the " \
        f"case's {r['divides_at_GHz']} GHz"
