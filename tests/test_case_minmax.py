"""shared/cases/c-minmax (issue 28): three values the project writes, judges or reports as the
larger or the smaller of several, each given unequal inputs in two orders (A, B) with the answer
the case gives (expected.csv; its arithmetic in the case's README):

* maxcap: an output's max_capacitance (cideq.liberty.char.load_for_slew: the load at which the
  larger of its rise and fall transition, at an input slew equal to the output-slew limit,
  reaches that limit), from the case's 2 x 3 table pair at a 0.10 ns limit;
* fastest: the TSPC divide-by-2 the 6 GHz target and the kit ratio are judged on
  (cideq.sim.sweep.fastest_tspc and the unmet row it writes): the larger ss 125 C fmax;
* slack: a violation's slack (flow/div16/check.py sta_findings) where the STA report lists the
  same check and pin twice: the smaller.

The same kind in the same reader, not in the case: a limit check (pulse width, slew) reported
twice for one pin, or for two pins of one net, keeps the smaller slack.  Then each comparison
exchanged by a deliberate test bug (tests/cases/minmax_*.patch, applied to a copy of its file)
must give the case's last column, so the tests above fail on it.  The case's copy is
tests/fixtures/c-minmax."""
import csv
import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

import worst_slack
from block_runs import corner_spec, load_module
from damage_div16_spec import synthetic_sta
from cideq.liberty import char
from cideq.sim import sweep

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "fixtures" / "c-minmax"
FLOW = ROOT / "flow" / "div16"
PATCHES = ROOT / "tests" / "cases"
BUGGY = "a copy that swaps min and max gives"

with open(CASE / "expected.csv", newline="") as f:
    ROWS = list(csv.DictReader(f))


def _row(part, order):
    got = [r for r in ROWS if r["part"] == part and r["order"] == order]
    assert len(got) == 1, (part, order)
    return got[0]


def _num(text):
    return float(re.search(r"-?\d+\.\d+", text).group(0))


def test_every_part_has_two_orders():
    assert {(r["part"], r["order"]) for r in ROWS} == {(p, o) for p in ("maxcap", "fastest", "slack")
                                                       for o in "AB"}


# ------------------------------------------------------------------ maxcap
MAXCAP_LIMIT = 0.10       # ns, the case's output-slew limit


def maxcap_input(order):
    """(cell with slews and loads, points {(slew i, load j): {rise_transition, fall_transition}})
    from maxcap.csv's rows of `order`."""
    with open(CASE / "maxcap.csv", newline="") as f:
        rows = [r for r in csv.DictReader(f) if r["order"] == order]
    loads = [float(c.split("_")[1].removesuffix("pF")) for c in rows[0] if c.startswith("load_")]
    slews = sorted({float(r["slew_ns"]) for r in rows})
    points = {}
    for r in rows:
        i = slews.index(float(r["slew_ns"]))
        for j, c in enumerate(c for c in r if c.startswith("load_")):
            points.setdefault((i, j), {})[r["table"]] = float(r[c])
    return SimpleNamespace(slews=tuple(slews), loads=tuple(loads)), points


def maxcap(mod, order):
    cell, points = maxcap_input(order)
    return mod.load_for_slew(cell, points, MAXCAP_LIMIT)


@pytest.mark.parametrize("order", "AB")
def test_maxcap(order):
    assert maxcap(char, order) == pytest.approx(_num(_row("maxcap", order)["expected"]), abs=1e-6)


# ------------------------------------------------------------------ fastest
def fastest_input(order):
    """Report rows with the case's ss 125 C fmax of the two TSPC divide-by-2 cells."""
    text = _row("fastest", order)["input"]
    return [{"cell": c, "corner": "ss", "temp_C": "125", "fmax_GHz": f, "fmin_MHz": ""}
            for c, f in re.findall(r"(cideq_\w+) ([\d.]+) GHz", text)]


def fastest(mod, order):
    rows = fastest_input(order)
    cell, f = mod.fastest_tspc(rows)
    row = mod.targets(rows)[0]
    assert row[0] == f"TSPC div2 fmax ss 125C (fastest: {cell})" and row[2] == f"{f:.3f} GHz", row
    return cell, f


@pytest.mark.parametrize("order", "AB")
def test_fastest(order):
    want = re.match(r"fastest (\S+), figure ([\d.]+) GHz", _row("fastest", order)["expected"])
    assert fastest(sweep, order) == (want.group(1), float(want.group(2)))


def test_the_prescaler_is_no_divide_by_2():
    rows = fastest_input("A") + [{"cell": "cideq_tspc_div23", "corner": "ss", "temp_C": "125",
                                  "fmax_GHz": "9.0", "fmin_MHz": ""}]
    assert sweep.div2_tspc(rows) == ["cideq_tspc_div2", "cideq_tspc_div2_2"]


# ------------------------------------------------------------------ slack
SLACK_CORNER = "ss"
SLACK_PIN = "u_msr3/RESET_B"


def _end(pin, req, s):
    return f"{pin + ' (cideq_msr_div2)':<38}{req:>8.4f}{req - s:>10.4f}{s:>10.4f} ({'MET' if s >= 0 else 'VIOLATED'})\n"


def slack_folder(out, slacks, sections):
    """An STA folder at the case's corner where the recovery of SLACK_PIN is reported once per
    slack of `slacks`, in that order: in one path-group section (sections=1) or one section
    each (sections=2)."""
    head = worst_slack.END_HEAD
    text = "min_delay/hold group asynchronous\n" + head + _end(SLACK_PIN, 0.2, 0.05)
    rows = [_end(SLACK_PIN, 0.6, s) for s in slacks]
    if sections == 1:
        text += "\nmax_delay/setup group asynchronous\n" + head + "".join(rows)
    else:
        text += "".join("\nmax_delay/setup group asynchronous\n" + head + r for r in rows)
    return synthetic_sta(out, corners=(SLACK_CORNER,), endpoints=text, async_pins=(SLACK_PIN,))


def slack_input(order):
    m = re.findall(r"(-?\d+\.\d+) ns \((first|second)\)", _row("slack", order)["input"])
    assert sorted(w for _, w in m) == ["first", "second"], m
    return [float(s) for s, _ in sorted(m, key=lambda x: x[1] != "first")]


def violation_slacks(mod, tmp, slacks, sections=1, folder=slack_folder):
    spec = load_module("div16_spec_minmax", FLOW / "spec.py")
    d = folder(tmp / f"sta{sections}", slacks, sections)
    _, violations, misses = mod.sta_findings(d, corner_spec(spec, tmp, SLACK_CORNER))
    assert not misses, misses
    return {fig: s for fig, (_, _, s) in violations.items()}


def slack(mod, tmp, order, sections=1):
    got = violation_slacks(mod, tmp, slack_input(order), sections)
    fig = f"div16 STA {SLACK_CORNER} recovery {SLACK_PIN}"
    assert set(got) == {fig}, got
    return got[fig]


@pytest.mark.parametrize("sections", [1, 2])
@pytest.mark.parametrize("order", "AB")
def test_slack(tmp_path, order, sections):
    check = load_module(f"div16_check_minmax_{order}{sections}", FLOW / "check.py")
    want = _row("slack", order)["expected"]
    if order == "A":
        assert f'"div16 STA {SLACK_CORNER} recovery {SLACK_PIN}"' in want
    assert slack(check, tmp_path, order, sections) == pytest.approx(_num(want))


def pin_twice_folder(out, slacks, _sections):
    """A met STA folder whose pulse-width report lists u_tspc1/CK twice (high, low) with the
    two `slacks`, and whose slew report lists u_tspc1/Q and its net clk_div2 with them."""
    d = synthetic_sta(out, corners=(SLACK_CORNER,))
    c = Path(d) / SLACK_CORNER
    row = worst_slack._row
    (c / "check_min_pulse_width.rpt").write_text(worst_slack.HEAD + "".join(
        row(f"u_tspc1/CK ({e})", 0.06, 0.06 + s, s) for e, s in zip(("high", "low"), slacks)))
    (c / "check_max_slew.rpt").write_text("max slew\n" + worst_slack.HEAD + "".join(
        row(p, 0.075, 0.075 - s, s) for p, s in zip(("u_tspc1/Q", "clk_div2"), slacks)))
    return d


@pytest.mark.parametrize("slacks", [(-0.05, -0.02), (-0.02, -0.05)])
def test_a_limit_check_reported_twice_keeps_the_smaller_slack(tmp_path, slacks):
    check = load_module("div16_check_minmax_pin", FLOW / "check.py")
    got = violation_slacks(check, tmp_path, slacks, folder=pin_twice_folder)
    assert got == {f"div16 STA {SLACK_CORNER} min_pulse_width u_tspc1/CK": min(slacks),
                   f"div16 STA {SLACK_CORNER} max_slew clk_div2": min(slacks)}, got


# ------------------------------------------------------------------ the planted bugs
def _patched(tmp, src, patch, name, package=None):
    """The module `src` with `patch` (a deliberate test bug) applied to a copy of it."""
    assert patch.read_text().splitlines()[0].startswith("deliberate test bug")
    copy = tmp / name
    copy.mkdir()
    shutil.copy(src, copy / src.name)
    subprocess.run(["git", "apply", str(patch)], cwd=copy, check=True, capture_output=True)
    assert (copy / src.name).read_text() != src.read_text()
    full = f"{package}.{name}" if package else name
    spec = importlib.util.spec_from_file_location(full, copy / src.name)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[full] = mod
    try:
        spec.loader.exec_module(mod)
    finally:
        del sys.modules[full]
    return mod


@pytest.mark.parametrize("order", "AB")
def test_the_case_catches_max_capacitance_from_the_smaller_transition(tmp_path, order):
    bad = _patched(tmp_path, ROOT / "cideq" / "liberty" / "char.py", PATCHES / "minmax_maxcap.patch",
                   "char_minmax_bug", "cideq.liberty")
    got = maxcap(bad, order)
    assert got == pytest.approx(_num(_row("maxcap", order)[BUGGY]), abs=1e-6)
    assert got != pytest.approx(_num(_row("maxcap", order)["expected"]), abs=1e-6)


@pytest.mark.parametrize("order", "AB")
def test_the_case_catches_the_slower_tspc_taken_as_fastest(tmp_path, order):
    bad = _patched(tmp_path, ROOT / "cideq" / "sim" / "sweep.py", PATCHES / "minmax_fastest.patch",
                   "sweep_minmax_bug", "cideq.sim")
    cell, f = re.match(r"(\S+) ([\d.]+) GHz", _row("fastest", order)[BUGGY]).groups()
    assert fastest(bad, order) == (cell, float(f))


@pytest.mark.parametrize("order", "AB")
def test_the_case_catches_a_violation_keeping_the_larger_slack(tmp_path, order):
    bad = _patched(tmp_path, FLOW / "check.py", PATCHES / "minmax_slack.patch", "check_minmax_bug")
    assert slack(bad, tmp_path, order) == pytest.approx(_num(_row("slack", order)[BUGGY]))


def test_the_same_kind_catches_a_limit_check_keeping_the_larger_slack(tmp_path):
    bad = _patched(tmp_path, FLOW / "check.py", PATCHES / "minmax_slack_pin.patch", "check_minmax_pin_bug")
    for k, slacks in enumerate([(-0.05, -0.02), (-0.02, -0.05)]):
        (tmp_path / f"o{k}").mkdir()
        got = violation_slacks(bad, tmp_path / f"o{k}", slacks, folder=pin_twice_folder)
        assert set(got.values()) == {max(slacks)}, got
