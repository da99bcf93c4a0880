"""The plumbing every cideq check shares (issue 7, items 1 and 6): exit codes, one-line errors,
a report that never overwrites an input, kit layers from sg13g2.lyp, markers exact to the
database unit, rule texts from the rule table."""
import hashlib
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

import damage_plumbing
from cideq import cli, rules
from cideq.checks import base


def cideq(*argv):
    return subprocess.run([sys.executable, "-m", "cideq.cli", *map(str, argv)],
                          capture_output=True, text=True)


def digest(p):
    return hashlib.sha256(p.read_bytes()).hexdigest()


def one_line(out):
    lines = out.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("cideq: "), out.stderr
    assert "Traceback" not in out.stderr
    return lines[0]


def items(lyrdb):
    """[(category, description, cell, [values as text], DBoxes)] of a report."""
    r = rdb.ReportDatabase()
    r.load(str(lyrdb))
    out = []
    for it in r.each_item():
        cat = r.category_by_id(it.category_id())
        vals = list(it.each_value())
        boxes = [v.box() if v.is_box() else v.polygon().bbox() for v in vals if v.is_box() or v.is_polygon()]
        texts = [v.string() for v in vals if v.is_string()]
        out.append((cat.name(), cat.description, r.cell_by_id(it.cell_id()).name(), texts, boxes))
    return out


# ---------------------------------------------------------------- bad input: exit 2, one line
def _bad_cases(lib_gds, d):
    """(name, argv, files that must stay byte-identical, text the line must hold)."""
    gds = damage_plumbing.gds_named(lib_gds, d / "in.gds")
    named = damage_plumbing.gds_named(lib_gds, d / "in.lyrdb")          # a GDS under a report name
    other = damage_plumbing.gds_named(lib_gds, d / "other.lyrdb")       # not the input, not a report
    built = damage_plumbing.gds_named(lib_gds, d / "built.gds")
    text = damage_plumbing.not_gds(d / "text.gds")
    foreign = damage_plumbing.foreign(lib_gds, d / "foreign.gds", [(250, 0), (1, 77)])
    plain = d / "plain_file"
    plain.write_text("x\n")
    rep = d / "r.lyrdb"
    return [
        ("missing_gds", ["check", "tall", d / "missing.gds", "--report", rep], [], "no such GDS"),
        ("not_a_gds", ["check", "tall", text, "--report", rep], [text], "not a GDS"),
        ("folder_as_gds", ["check", "tall", d, "--report", rep], [], "is a folder"),
        ("wrong_cell", ["check", "tall", gds, "--cell", "no_such_cell", "--report", rep], [gds],
         "no cell named no_such_cell"),
        ("foreign_layer", ["check", "tall", foreign, "--report", rep], [foreign],
         "1/77, 250/0 (not layers of sg13g2.lyp)"),
        ("report_is_input", ["check", "tall", gds, "--report", gds], [gds], "must end in .lyrdb"),
        ("report_is_input_lyrdb", ["check", "tall", named, "--report", named], [named], "is the input"),
        ("report_not_lyrdb", ["check", "tall", gds, "--report", d / "r.xml"], [gds], "must end in .lyrdb"),
        ("report_over_gds", ["check", "tall", gds, "--report", built], [gds, built], "must end in .lyrdb"),
        ("report_over_non_report", ["check", "tall", gds, "--report", other], [gds, other],
         "not a report database"),
        ("report_under_a_file", ["check", "tall", gds, "--report", plain / "sub" / "r.lyrdb"],
         [gds, plain], "is not a folder"),
        ("report_is_a_folder", ["check", "tall", gds, "--report", d / "dir.lyrdb"], [gds], "is a folder"),
        ("unknown_check", ["check", "frobnicate", gds, "--report", rep], [gds], "unknown check"),
    ]


CASES = ["missing_gds", "not_a_gds", "folder_as_gds", "wrong_cell", "foreign_layer", "report_is_input",
         "report_is_input_lyrdb", "report_not_lyrdb", "report_over_gds", "report_over_non_report",
         "report_under_a_file", "report_is_a_folder", "unknown_check"]


@pytest.mark.parametrize("case", CASES)
def test_bad_input_exits_2_with_one_line(lib_gds, run_dir, case):
    (run_dir / "dir.lyrdb").mkdir()
    name, argv, keep, says = next(c for c in _bad_cases(lib_gds, run_dir) if c[0] == case)
    before = {p: digest(p) for p in keep}
    listing = sorted(p.name for p in run_dir.rglob("*"))
    out = cideq(*argv)
    assert out.returncode == 2, (case, out.returncode, out.stderr)
    assert says in one_line(out), (case, out.stderr)
    assert {p: digest(p) for p in keep} == before, f"{case}: an input or built file changed"
    assert sorted(p.name for p in run_dir.rglob("*")) == listing, f"{case}: a file was written"


def test_error_inside_a_check_is_one_line_exit_2(lib_gds, run_dir, monkeypatch, capsys):
    from cideq.checks import tall

    def broken(*a, **k):
        raise RuntimeError("internal failure\n  second line of a KLayout message")
    monkeypatch.setattr(tall, "run", broken)
    monkeypatch.delenv("CIDEQ_DEBUG", raising=False)
    gds = damage_plumbing.gds_named(lib_gds, run_dir / "in.gds")
    assert cli.main(["check", "tall", str(gds), "--report", str(run_dir / "r.lyrdb")]) == 2
    err = capsys.readouterr().err.splitlines()
    assert err == [f"cideq: check tall failed on {gds}: RuntimeError: internal failure"], err


def test_unwritable_report_at_save_is_bad_output(run_dir):
    """Report.save itself refuses (the check's own default path is not looked at by the CLI alone)."""
    ly = db.Layout()
    ly.create_cell("top")
    gds = run_dir / "in.gds"
    ly.write(str(gds))
    (run_dir / "plain").write_text("x\n")
    rep = base.Report("t", gds, ly)
    for bad, says in ((run_dir / "plain" / "r.lyrdb", "is not a folder"), (gds, "must end in .lyrdb"),
                      (run_dir / "r.txt", "must end in .lyrdb")):
        with pytest.raises(base.BadOutput, match=says):
            rep.save(bad)
    assert sorted(p.name for p in run_dir.iterdir()) == ["in.gds", "plain"]


# ---------------------------------------------------------------- exit 0 / 1, report placement
def test_clean_exits_0_and_creates_missing_folders(lib_gds, run_dir):
    gds = damage_plumbing.gds_named(lib_gds, run_dir / "lib.gds")
    before = digest(gds)
    rep = run_dir / "new" / "sub" / "lib.lyrdb"
    out = cideq("check", "tall", gds, "--report", rep)
    assert out.returncode == 0 and out.stderr == "", out.stderr
    assert rep.is_file() and items(rep) == []
    out = cideq("check", "tall", gds, "--report", rep)            # a report is rewritten in place
    assert out.returncode == 0 and out.stderr == "", out.stderr
    out = cideq("check", "tall", gds)                             # default: beside the GDS
    assert out.returncode == 0 and (run_dir / "lib.tall.lyrdb").is_file(), out.stderr
    assert digest(gds) == before
    assert not list(run_dir.rglob(".*.tmp")), "a temporary report was left behind"


def test_findings_exit_1_marker_exact_to_the_nm(lib_gds, run_dir):
    """A 5 nm N+ Activ sliver at x = 15.480 µm, one nm past tall.tap_distance of the tap's ptap,
    is reported at exactly that place; its twin 5 nm to the left is clean."""
    assert damage_plumbing.ptap_right_edge(lib_gds) + R_nm("tall.tap_distance") == damage_plumbing.SLIVER_X
    ok, _, _ = damage_plumbing.sliver_row(lib_gds, run_dir / "ok.gds", damage=False)
    bad, top, sliver = damage_plumbing.sliver_row(lib_gds, run_dir / "bad.gds", damage=True)
    out = cideq("check", "tall", ok, "--report", run_dir / "ok.lyrdb")
    assert out.returncode == 0, out.stdout + out.stderr
    out = cideq("check", "tall", bad, "--report", run_dir / "bad.lyrdb")
    assert out.returncode == 1 and out.stderr == "", out.stdout + out.stderr
    found = items(run_dir / "bad.lyrdb")
    assert [(c, cell) for c, _, cell, _, _ in found] == [("tall.d", top)], found
    (box,) = found[0][4]
    got = [round(v * 1000) for v in (box.left, box.bottom, box.right, box.top)]
    assert got == [sliver.left, sliver.bottom, sliver.right, sliver.top] == [15480, 740, 15485, 1440], got


def R_nm(name):
    return rules.Rules().nm(name)


def test_marker_of_a_region_is_exact(tmp_path):
    """Report.flag_rule writes a Region's polygons to the database unit."""
    ly = db.Layout()
    ly.dbu = 0.001
    ly.create_cell("top")
    rep = base.Report("t", tmp_path / "t.gds", ly)
    rep.flag_rule("tall.d", "top", db.Region(db.Box(15480, 740, 15485, 1440)), note="ptap")
    rep.save(tmp_path / "t.lyrdb")
    ((cat, desc, cell, texts, boxes),) = items(tmp_path / "t.lyrdb")
    assert (cat, cell, texts) == ("tall.d", "top", ["ptap"])
    b = boxes[0]
    assert [round(v * 1000) for v in (b.left, b.bottom, b.right, b.top)] == [15480, 740, 15485, 1440]


# ---------------------------------------------------------------- the kit's own layers
def test_kit_stdcell_library_is_accepted(kit_root, run_dir):
    """Every layer of sg13g2.lyp is a kit layer: the kit's own library runs (findings allowed)."""
    gds = run_dir / "sg13g2_stdcell.gds"
    shutil.copyfile(kit_root / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds", gds)
    out = cideq("check", "tall", gds, "--report", run_dir / "kit.lyrdb")
    assert out.returncode in (0, 1) and out.stderr == "", out.stderr
    assert (run_dir / "kit.lyrdb").is_file()


def test_every_lyp_layer_is_a_table_row(kit_root):
    import xml.etree.ElementTree as ET
    lyp = ET.parse(kit_root / rules.LYP).getroot()
    want = {p.findtext("name"): p.findtext("source").split("@")[0].strip() for p in lyp.iter("properties")}
    R = rules.Rules()
    assert {n: R.text("layer." + n) for n in want} == want
    known = base.kit_layers(R)
    assert known[(99, 31)] == "Recog.diode" and known[(1, 2)] == "Activ.pin"


# ---------------------------------------------------------------- rule texts from the table
def test_check_rows_are_first_class():
    R = rules.Rules()
    names = [n for n in R.rows if n.startswith("check.tall.")]
    assert {f"check.tall.{r}" for r in "abcdef"} <= set(names)
    for n in names:
        r = R.row(n)
        assert r["source"] == "cideq" and r["unit"] == "" and r["meaning"].startswith("cideq:"), r
        msg = R.message(n)                     # every {placeholder} is a row with a value
        assert "{" not in msg and "}" not in msg, msg
    out = cideq("rules", "show", "check.tall.d")
    assert out.returncode == 0, out.stderr
    assert "{tall.tap_distance}" in out.stdout and f"within {R.text('tall.tap_distance')} µm" in out.stdout


def _table_copy(tmp_path, change):
    rows = rules.read()
    for r in rows:
        change(r)
    path = tmp_path / "rules.csv"
    rules.write([[r[c] for c in rules.COLUMNS] for r in rows], path)
    return rules.Rules(path)


def test_rule_text_and_numbers_come_from_the_table(tmp_path):
    def change(r):
        if r["rule"] == "check.tall.d":
            r["value"] = r["value"].replace("must lie within", "EDITED: within")
        if r["rule"] == "tall.tap_distance":
            r["value"] = "12.5"
    R = _table_copy(tmp_path, change)
    ly = db.Layout()
    ly.create_cell("top")
    rep = base.Report("t", tmp_path / "t.gds", ly, rules=R)
    rep.flag_rule("tall.d", "top", [db.Box(0, 0, 5, 5)])
    rep.save(tmp_path / "t.lyrdb")
    ((_, desc, _, _, _),) = items(tmp_path / "t.lyrdb")
    assert desc.startswith("tall.d: N+ Activ EDITED: within 12.5 µm of a ptap"), desc
    with pytest.raises(TypeError):
        rep.flag_rule("tall.d", "top", [db.Box(0, 0, 5, 5)], note=15.0)


def test_unknown_placeholder_is_refused(tmp_path):
    def change(r):
        if r["rule"] == "check.tall.c":
            r["value"] = "uses {no.such.row}"
    R = _table_copy(tmp_path, change)
    with pytest.raises(rules.RuleError, match="no.such.row"):
        R.message("check.tall.c")


def test_check_messages_come_from_the_table(lib_gds, tmp_path):
    """The check itself (tall.d on the sliver row) writes the table's text, edited in a copy."""
    from cideq.checks import tall
    R = _table_copy(tmp_path, lambda r: r.update(value="EDITED tall.d text ({tall.tap_distance} µm)")
                    if r["rule"] == "check.tall.d" else None)
    bad, top, _ = damage_plumbing.sliver_row(lib_gds, tmp_path / "bad.gds", damage=True)
    ly = base.load(bad, R)
    rep = base.Report("t", bad, ly, rules=R)
    tall.check_block(ly, ly.cell(top), tall.placed_cells(ly, ly.cell(top), R), R, rep)
    rep.save(tmp_path / "bad.lyrdb")
    descs = {(c, d) for c, d, _, _, _ in items(tmp_path / "bad.lyrdb")}
    assert descs == {("tall.d", f"tall.d: EDITED tall.d text ({R.text('tall.tap_distance')} µm)")}, descs


def test_kit_gds_report_goes_to_build_not_into_the_kit(kit_root, tmp_path, monkeypatch):
    """Without --report, a kit GDS's report is written under ./build, never into $PDK_ROOT."""
    from cideq.checks.base import default_report
    gds = kit_root / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
    assert default_report(gds, "tall") == Path("build") / "sg13g2_stdcell.tall.lyrdb"
    own = tmp_path / "a.gds"
    assert default_report(own, "tall") == tmp_path / "a.tall.lyrdb"
