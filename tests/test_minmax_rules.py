"""Values the project writes to Liberty, to the report or to tests/unmet.csv as the larger or the
smaller of several (issue 28, beyond shared/cases/c-minmax: tests/test_case_minmax.py), each on
unequal inputs in both orders, so that exchanging min and max fails.  No simulation: synthetic
results and waveforms.

* the output-slew limit: the smallest over the dividers (char.apply_output_limit), and with it
  every output's max_capacitance;
* the ratio to the kit flip-flop judged against its target: the smallest over the corners x
  temperatures (sweep.worst_kit_ratio), and the unmet row it writes;
* a leakage state's floor: the smallest running mean of its supply power (char.leak_floor);
* a release that holds Q in reset: Q's highest level after the CK edge below 10 % of VDD
  (char.release_of), and a RESET_B pulse that clears: Q's highest level after it fell below
  10 % (char.stays_low): a bounce before or after a low stretch is caught either way;
* the limits at the tables' ends: default_max_transition, an input's max_transition and
  RESET_B's are the largest slew of their axis, an output's min_capacitance the smallest load
  (axes ascend, so the two ends differ).
The clock pin's min_pulse_width at the larger of the rise and fall slew (OpenSTA's slew_max in
cideq_apply_mpw) is in tests/test_liberty_limits.py (it needs OpenSTA)."""
import numpy as np
import pytest

from cideq.liberty import char
from cideq.sim import divbench, sweep
from test_liberty_format import _fake_points, fake_library

ORDERS = ["A", "B"]


# ------------------------------------------------------------------ output-slew limit
def _divider(name, scale):
    c = char.CELLS[name]
    r = char.Result(c, 2.4192)
    r.points = _fake_points(c, scale)
    r.pmin = {i: 0.2 * scale + 2 * s for i, s in enumerate(c.slews)}
    r.min_period = 0.2 * scale
    r.max_slew = 1.0
    return r


@pytest.mark.parametrize("order", ORDERS)
def test_output_slew_limit_is_the_smallest_over_the_dividers(order):
    res = [_divider("cideq_tspc_div2", 1.0), _divider("cideq_tspc_div2_2", 2.0)]
    res = res if order == "A" else res[::-1]
    lims = [r.output_slew_limit() for r in res]
    assert lims[0] != lims[1], lims
    got = char.apply_output_limit(res)
    assert got == min(lims)
    for r in res:
        assert r.max_capacitance == char.load_for_slew(r.cell, r.points, min(lims))
        assert r.max_capacitance != char.load_for_slew(r.cell, r.points, max(lims))


# ------------------------------------------------------------------ ratio to the kit flip-flop
def _ratio_rows(cell, low_first):
    """Report rows of `cell` and the kit flip-flop at every corner x temperature: ratio 1.5
    everywhere but 1.2 at the first point (low_first) or at the last one."""
    pts = [(c, t) for c in divbench.CORNERS for t in divbench.TEMPS]
    low = pts[0] if low_first else pts[-1]
    rows = []
    for c, t in pts:
        rows.append({"cell": divbench.KIT_FF, "corner": c, "temp_C": f"{t:g}", "fmax_GHz": "2.0",
                     "fmin_MHz": ""})
        rows.append({"cell": cell, "corner": c, "temp_C": f"{t:g}",
                     "fmax_GHz": "2.4" if (c, t) == low else "3.0", "fmin_MHz": ""})
    return rows, low


@pytest.mark.parametrize("cell", ["cideq_tspc_div2_2", "cideq_msr_div2"])
@pytest.mark.parametrize("order", ORDERS)
def test_kit_ratio_is_the_smallest_over_the_points(cell, order):
    rows, (c, t) = _ratio_rows(cell, order == "A")
    ratio, corner, temp = sweep.worst_kit_ratio(rows, cell)
    assert (round(ratio, 6), corner, temp) == (1.2, c, t)
    row = [x for x in sweep.targets(rows) if x[0].startswith(f"{cell} fmax / ")]
    assert len(row) == 1 and row[0][2] == f"1.20 ({c} {t:g}C)" and not row[0][3], row


# ------------------------------------------------------------------ leakage floor
@pytest.mark.parametrize("order", ORDERS)
def test_leakage_floor_is_the_smallest_running_mean(order):
    """Supply current over a 2 us state: -1 nA but -0.5 nA over 0.5 us early (A) or late (B):
    the floor is the half, 0.5 nA x VDD."""
    vdd = 1.2
    t = np.linspace(0.0, 2e-6, 2001)
    low = (t > 0.4e-6) & (t < 0.9e-6) if order == "A" else (t > 1.3e-6) & (t < 1.8e-6)
    i = np.where(low, -0.5e-9, -1e-9)
    got = char.leak_floor(list(t), list(i), vdd, 0.0, 2e-6)
    assert got == pytest.approx(0.5e-9 * vdd * 1e12, rel=1e-3)


# ------------------------------------------------------------------ reset judgements
def _q(points, n=4001, t_end=4e-9):
    t = np.linspace(0.0, t_end, n)
    return list(t), list(np.interp(t, [p[0] for p in points], [p[1] for p in points]))


@pytest.mark.parametrize("order", ORDERS)
def test_a_release_is_held_only_if_q_stays_low_after_the_edge(order):
    """Q low, a bounce to 0.3 VDD after the CK edge at 1 ns, early (A: 1.2 ns) or late
    (B: 3 ns): not held either way; without the bounce, held."""
    vdd, t_ck, trc = 1.2, 1e-9, 20e-12
    at = 1.2e-9 if order == "A" else 3.0e-9
    bounce = [(0, 0.0), (at - 0.1e-9, 0.0), (at, 0.3 * vdd), (at + 0.1e-9, 0.0), (4e-9, 0.0)]
    held, _ = char.release_judged(char.release_of(*_q(bounce), t_ck, trc, vdd), 1e-9, vdd)
    assert not held
    flat, _ = char.release_judged(char.release_of(*_q([(0, 0.0), (4e-9, 0.0)]), t_ck, trc, vdd),
                                  1e-9, vdd)
    assert flat


@pytest.mark.parametrize("order", ORDERS)
def test_a_pulse_clears_only_if_q_stays_low_after_it_fell(order):
    """Q high, falls below 10 % at 1 ns, bounces to 0.3 VDD early (A: 1.5 ns) or late (B: 3 ns):
    no clear either way; without the bounce, a clear."""
    vdd = 1.2
    at = 1.5e-9 if order == "A" else 3.0e-9
    fall = [(0, vdd), (0.9e-9, vdd), (1.0e-9, 0.0)]
    bounce = fall + [(at - 0.1e-9, 0.0), (at, 0.3 * vdd), (at + 0.1e-9, 0.0), (4e-9, 0.0)]
    assert not char.stays_low(*_q(bounce), 0.5e-9, vdd)
    assert char.stays_low(*_q(fall + [(4e-9, 0.0)]), 0.5e-9, vdd)


# ------------------------------------------------------------------ limits at the tables' ends
def test_limits_at_the_table_ends_are_the_right_ends():
    lib = fake_library()
    assert float(lib.get("default_max_transition")) == max(char.INV_SLEWS) != min(char.INV_SLEWS)
    for cell in lib.find("cell"):
        c = char.CELLS[cell.name]
        for p in cell.find("pin"):
            d = p.get("direction").strip('"')
            if d == "output" and p.get("min_capacitance") is not None:
                assert float(p.get("min_capacitance")) == min(c.loads) != max(c.loads), (c.name, p.name)
            if d == "input" and p.get("clock") != "true":
                axis = char.RESET_SLEWS if p.name == c.reset else c.slews
                assert float(p.get("max_transition")) == max(axis) != min(axis), (c.name, p.name)


def test_the_fake_library_has_each_kind_of_pin():
    """The test above sees an output, a data input and a RESET_B (fake_library holds the
    inverter and cideq_msr_div2)."""
    lib = fake_library()
    names = {(cell.name, p.name) for cell in lib.find("cell") for p in cell.find("pin")}
    assert {("cideq_inv_1", "A"), ("cideq_inv_1", "Y"), ("cideq_msr_div2", "RESET_B")} <= names
