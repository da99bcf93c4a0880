"""flow/div16/spec.csv against what the div16 flow used (issue 6).

The SDC and the derate files are written from the spec and config.mk must pair each
corner with the spec's Liberty and RC rules (spec.py check).  Then run.sh runs the block
once: the STA step's own record of each corner (OpenSTA's write_sdc with that corner's
derates, the Liberty files it read, the rules file OpenRCX read for that corner's SPEF,
the clock periods it computed) must equal the spec, value by value; a copy of the spec,
of the STA record or of config.mk with one value changed must fail
(tests/cases/damage_div16_spec.py).  The STA violations must be exactly the "div16 STA"
rows of issue 6 in tests/unmet.csv.
"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from block_runs import load_module, tt_spec

import damage_div16_spec as damage

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow" / "div16"
SPEC = FLOW / "spec.csv"
STA_DIR = ROOT / "build" / "run" / "flow" / "div16" / "sta"


spec = load_module("div16_spec", FLOW / "spec.py")
check = load_module("div16_check", FLOW / "check.py")
_check = check


# ---------------------------------------------------------------- the spec and the files written from it

def test_sdc_derates_and_config_follow_the_spec(capsys):
    assert spec.cmd_check(FLOW) == 0, capsys.readouterr().out


def test_spec_values():
    s = spec.load(SPEC)
    assert s.input_clock == ("clk_in", "clk_in", 0.25)                     # 4 GHz
    assert s.expected_periods() == {"clk_in": 0.25, "clk_d2": 0.5, "clk_d4": 1.0, "clk_d8": 2.0, "clk_d16": 4.0}
    assert s.one("frequency", "clk_d16", "deserialiser clock") == 250
    assert s.one("load", "clk_div2", "port clk_div2") == 0.050
    assert s.one("load", "clk_div16", "port clk_div16") == 0.070
    # the reset input: relative to clk_d2 (the TSPC stage, which runs through reset), a window
    assert s.delay_clock("reset_b") == "clk_d2"
    assert s.one("generated_clock", "clk_d2", "pin u_tspc1/Q") == 2
    d = s.delays("input_delay")
    assert set(d) == {"clk_in", "reset_b"} and d["clk_in"] == "none"
    assert 0 < d["reset_b"]["min"] < d["reset_b"]["max"] <= s.expected_periods()["clk_d2"]
    assert 0 < s.one("input_transition", "reset_b", "port reset_b") <= s.one("max_transition", "design", "current_design")
    assert [(c, s.corner(c)["liberty"], s.corner(c)["rc"]) for c in s.corners] == [
        ("ss", "cideq_tall_slow_1p08V_125C.lib", "max"),
        ("tt", "cideq_tall_typ_1p20V_27C.lib", "nom"),
        ("ff", "cideq_tall_fast_1p32V_m40C.lib", "min")]
    assert {rc: s.rules(rc) for rc in ("min", "nom", "max")} == {
        rc: f"ihp-sg13g2.{rc}.magic.rules" for rc in ("min", "nom", "max")}


def test_sdc_keeps_the_generated_clock_source_note():
    text = (FLOW / "constraint.sdc").read_text()
    assert "OpenSTA 3.1's check_setup (floorplan step) hangs" in text
    assert "create_generated_clock -name clk_d16 -source [get_ports clk_in] -divide_by 16 [get_pins u_msr4/Q]" in text
    assert "set_input_delay -max " in text and "-clock clk_d2 [get_ports reset_b]" in text


# a corner's voltage and temperature are in its Liberty file, not in the SDC or config.mk:
# the run's check (test_damaged_spec_fails_against_the_run) reads them
@pytest.mark.parametrize("key", [k for k in damage.spec_rows(SPEC) if k[2] not in ("voltage", "temperature")],
                         ids=lambda k: "-".join(k).replace(" ", "_").replace("/", "_"))
def test_damaged_spec_fails_the_sdc_check(key, run_dir, monkeypatch, capsys):
    bad, old, new = damage.damage_spec(SPEC, run_dir / "spec.csv", key)
    monkeypatch.setenv("CIDEQ_SPEC", str(bad))
    assert spec.cmd_check(FLOW) == 1, f"{key}: {old} -> {new} passed"


@pytest.mark.parametrize("name", sorted(damage.CONFIG_DAMAGES))
def test_damaged_config_fails(name, run_dir):
    bad = damage.damage_config(FLOW / "config.mk", run_dir / "config.mk", name)
    assert spec.check_config(spec.load(SPEC), bad), name


@pytest.mark.parametrize("bad", [
    "kind,name,object,value,unit,reason\nclock,clk_in,port clk_in,fast,ns,why\n",
    "kind,name,object,value,unit,reason\nclock,clk_in,port clk_in,0.25,ns,\n",
    "kind,name,object,value,unit,reason\nwidget,clk_in,port clk_in,0.25,ns,why\n",
    "kind,name,value\nclock,clk_in,0.25\n",
], ids=["not_a_number", "no_reason", "unknown_kind", "bad_header"])
def test_bad_spec_one_clear_line(bad, run_dir):
    (run_dir / "spec.csv").write_text(bad)
    out = subprocess.run([sys.executable, str(FLOW / "spec.py"), "corners"], capture_output=True, text=True,
                         env=dict(os.environ, CIDEQ_SPEC=str(run_dir / "spec.csv")))
    assert out.returncode == 2 and out.stdout == "" and len(out.stderr.strip().splitlines()) == 1, out


# ---------------------------------------------------------------- check.py sta on synthetic reports

def _sta(tmp, **kw):
    return check.sta_findings(damage.synthetic_sta(tmp / "sta", **kw), _tt_spec(tmp))


def _tt_spec(tmp):
    return tt_spec(spec, tmp)


def test_sta_all_met(run_dir):
    lines, violations, misses = _sta(run_dir)
    assert not violations and not misses, (lines, violations, misses)
    assert "sta: tt setup/hold: no data paths (a divider chain: clock paths only)" in lines
    assert any(l.startswith("sta: tt min_period worst slack 0.0500 ns at u_tspc1/CK") for l in lines), lines
    assert any(l.startswith("sta: tt recovery worst slack 0.1000 ns at u_msr3/RESET_B") for l in lines), lines
    assert any(l.startswith("sta: tt removal worst slack 0.0500 ns at u_msr3/RESET_B") for l in lines), lines


def test_sta_violation_needs_its_unmet_row(run_dir):
    lines, violations, misses = _sta(run_dir, slew_slack=-0.02)
    assert set(violations) == {"div16 STA tt max_slew clk_div2"} and not misses
    fig = "div16 STA tt max_slew clk_div2"
    assert check.sta_unmet_problems(violations, {})                                    # not listed: fails
    ok = {fig: {"figure": fig, "measured": "0.095 ns at u_tspc1/Q (slack -0.020 ns)", "issue": "6"}}
    assert check.sta_unmet_problems(violations, ok) == []
    stale = {fig: {"figure": fig, "measured": "0.095 ns at u_tspc1/Q (slack -0.030 ns)", "issue": "6"}}
    assert check.sta_unmet_problems(violations, stale)                                 # other slack: fails
    lines, met, misses = _sta(run_dir / "met")
    assert check.sta_unmet_problems(met, ok)                                           # row without violation


def test_sta_without_min_period_fails(run_dir):
    lines, violations, misses = _sta(run_dir, min_period=False)
    assert any("min_period FAIL" in m for m in misses), misses


def test_sta_without_pulse_widths_fails(run_dir):
    """A required width of 0 (the Liberty values not applied) is a missing check, not a pass."""
    lines, violations, misses = _sta(run_dir, mpw=False)
    assert any("min_pulse_width FAIL" in m for m in misses), misses
    assert not _sta(run_dir / "ok")[2]


def test_sta_data_path_counts(run_dir):
    rpt = ("max_delay/setup group clk_d2\n\n                                      Required    Actual\n"
           "Endpoint                                 Delay     Delay     Slack\n" + "-" * 66 + "\n"
           "u_x/D (cideq_dff)                       0.4000    0.4100   -0.0100 (VIOLATED)\n"
           "\nmax_delay/setup group asynchronous\n\n" + "-" * 66 + "\n"
           "u_msr3/RESET_B (cideq_msr_div2)         0.6000    0.5000    0.1000 (MET)\n"
           "\nmin_delay/hold group asynchronous\n\n" + "-" * 66 + "\n"
           "u_msr3/RESET_B (cideq_msr_div2)         0.2000    0.2500    0.0500 (MET)\n")
    lines, violations, misses = _sta(run_dir, endpoints=rpt)
    assert set(violations) == {"div16 STA tt setup u_x/D"} and not misses, (lines, violations, misses)


@pytest.mark.parametrize("check", ["recovery", "removal"])
def test_sta_reset_violation_needs_its_unmet_row(run_dir, check):
    """A RESET_B release too late (recovery) or too early (removal) is a violation of its pin."""
    lines, violations, misses = _sta(run_dir, **{f"{check}_slack": -0.03})
    fig = f"div16 STA tt {check} u_msr3/RESET_B"
    assert set(violations) == {fig} and not misses, (lines, violations, misses)
    assert _check.sta_unmet_problems(violations, {})
    ok = {fig: {"figure": fig, "measured": "slack -0.030 ns (group asynchronous)", "issue": "6"}}
    assert _check.sta_unmet_problems(violations, ok) == []


def test_sta_reset_pin_without_its_checks_fails(run_dir):
    """An msr RESET_B without recovery/removal rows (no input delay on reset_b, or no arc in
    the Liberty) is a missing check, not a pass."""
    lines, violations, misses = _sta(run_dir, async_pins=())
    assert any("recovery FAIL" in m and "u_msr3/RESET_B" in m for m in misses), misses
    assert any("removal FAIL" in m and "u_msr3/RESET_B" in m for m in misses), misses


def test_sta_unfinished_fails(run_dir):
    d = damage.synthetic_sta(run_dir / "sta")
    (d / "tt" / "done").unlink()
    assert check.sta_findings(d, _tt_spec(run_dir))[2]


def test_sta_cli_reads_unmet_csv(run_dir, capsys):
    d = damage.synthetic_sta(run_dir / "sta", slew_slack=-0.02)
    spec_tt = run_dir / "spec_tt.csv"
    _tt_spec(run_dir)
    fig = "div16 STA tt max_slew clk_div2"
    listed = damage.unmet_copy(run_dir / "unmet.csv", [(fig, "max slew <= 0.075 ns", "0.095 ns (slack -0.020 ns)", "6")])
    assert check.cmd_sta(d, spec_tt, listed) == 0, capsys.readouterr().out
    other_issue = damage.unmet_copy(run_dir / "unmet5.csv", [(fig, "max slew <= 0.075 ns", "slack -0.020 ns", "5")])
    assert check.cmd_sta(d, spec_tt, other_issue) == 1


# ---------------------------------------------------------------- what the flow used (one run of run.sh)

@pytest.fixture(scope="module")
def sta_run(div16_run):
    """The session's run.sh (conftest.div16_run); its STA step must have finished."""
    log = div16_run.stdout + div16_run.stderr
    assert all((STA_DIR / c / "done").exists() for c in spec.load(SPEC).corners), \
        "the STA step did not run:\n" + log[-3000:]
    return STA_DIR, div16_run


def test_used_equals_spec(sta_run):
    problems, info = spec.check_used(spec.load(SPEC), sta_run[0])
    assert problems == [], "\n".join(info + problems)


def test_rc_corners_differ(sta_run):
    """Each corner's SPEF from its own rules: total net C min < nom < max."""
    s = spec.load(SPEC)
    caps = {c: spec.spef_total_cap(sta_run[0] / f"{c}.spef") for c in s.corners}
    by_rc = {s.corner(c)["rc"]: v for c, v in caps.items()}
    assert by_rc["min"] < by_rc["nom"] < by_rc["max"], caps


@pytest.mark.parametrize("key", [k for k in damage.spec_rows(SPEC)],
                         ids=lambda k: "-".join(k).replace(" ", "_").replace("/", "_"))
def test_damaged_spec_fails_against_the_run(key, sta_run, run_dir):
    base, _ = spec.check_used(spec.load(SPEC), sta_run[0])
    bad, old, new = damage.damage_spec(SPEC, run_dir / "spec.csv", key)
    problems, _ = spec.check_used(spec.load(bad), sta_run[0])
    assert set(problems) - set(base), f"{key}: {old} -> {new} not seen in what the flow used"


@pytest.mark.parametrize("name", sorted(damage.USED_DAMAGES))
def test_damaged_sta_record_fails(name, sta_run, run_dir):
    base, _ = spec.check_used(spec.load(SPEC), sta_run[0])
    bad = damage.damage_used(sta_run[0], run_dir / "sta", name)
    problems, _ = spec.check_used(spec.load(SPEC), bad)
    assert set(problems) - set(base), name


def test_sta_violations_are_the_unmet_rows(sta_run):
    """Every STA violation of the run is a "div16 STA" row of issue 6 in tests/unmet.csv
    (with its slack), every such row a violation, and every check ran."""
    s = spec.load(SPEC)
    lines, violations, misses = check.sta_findings(sta_run[0], s)
    rows = check.sta_unmet(ROOT / "tests" / "unmet.csv")
    assert misses == [], "\n".join(lines + misses)
    assert set(violations) == set(rows), "\n".join(check.sta_unmet_problems(violations, rows))
    assert check.sta_unmet_problems(violations, rows) == []


def test_sta_clock_pin_without_pulse_width_check_fails(run_dir):
    """A divider CK pin (pins.csv) without a min_pulse_width row (neither set_min_pulse_width
    nor the cell's own Liberty table applied) is a missing check."""
    d = damage.synthetic_sta(run_dir / "sta")
    with open(d / "tt" / "pins.csv", "a") as f:
        f.write("u_msr3/CK,q2\n")
    lines, violations, misses = check.sta_findings(d, _tt_spec(run_dir))
    assert any("min_pulse_width FAIL no pulse-width check on u_msr3/CK" in m for m in misses), misses
