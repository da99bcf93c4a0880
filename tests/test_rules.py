"""The rule table: kit values re-read from the kit, project rows justified, lookups."""
import subprocess
import sys

from cideq import rules


def test_kit_values_have_not_drifted(kit_root):
    assert rules.drift() == [], "rules/rules.csv differs from the kit: run `cideq rules fill`"


def test_every_row_has_a_source_and_reference():
    for r in rules.read():
        assert r["source"] in ("kit", "cideq"), r
        assert r["reference"], r
        if r["source"] == "cideq":
            assert r["meaning"].startswith("cideq:"), f"project row {r['rule']} must say why"


def test_show_by_rule_and_by_key(kit_root):
    out = subprocess.run([sys.executable, "-m", "cideq.cli", "rules", "show", "Gat.f"],
                         capture_output=True, text=True)
    assert out.returncode == 0 and "45-degree" in out.stdout and "sg13g2_maximal.drc" in out.stdout
    out = subprocess.run([sys.executable, "-m", "cideq.cli", "rules", "show", "Gat_a"],
                         capture_output=True, text=True)
    assert out.returncode == 0 and "0.13 um" in out.stdout and "Gat_a" in out.stdout


def test_template_rows_are_consistent():
    R = rules.Rules()
    assert abs(R("tall.tracks") * R("LEF.Metal1.pitch") - R("tall.height")) < 1e-9
    assert R("tall.height") > R("LEF.CoreSite.height")
    assert R("tall.site_width") == R("LEF.CoreSite.width") == R("LEF.Metal2.pitch")
    assert R("tall.tap_distance") < min(R("LU.a"), R("LU.b"))


def test_cli_errors_are_one_line():
    for argv in (["frobnicate"], ["rules", "show", "No.such"], ["check", "tall", "missing.gds"],
                 ["draw", "--template", "short", "cells/"]):
        out = subprocess.run([sys.executable, "-m", "cideq.cli", *argv], capture_output=True, text=True)
        assert out.returncode != 0, argv
        assert len(out.stderr.strip().splitlines()) == 1, (argv, out.stderr)
