"""cideq check tall: clean on the library; each damaged copy flagged by its own rule only."""
import klayout.rdb as rdb
import pytest

import damage_tall
from cideq.checks import tall


def counts(lyrdb):
    db = rdb.ReportDatabase()
    db.load(str(lyrdb))
    out = {}
    for it in db.each_item():
        name = db.category_by_id(it.category_id()).name()
        out[name] = out.get(name, 0) + 1
    return out


def test_library_is_clean(lib_gds, run_dir):
    rep = run_dir / "lib.tall.lyrdb"
    assert tall.run(lib_gds, report=rep) == 0
    assert counts(rep) == {}


@pytest.mark.parametrize("case,rule", [("ring_gap", "tall.c"), ("tap_row", "tall.d"),
                                       ("pin_off_track", "tall.e")])
def test_damage_is_caught_by_its_rule_only(lib_gds, run_dir, case, rule):
    make = getattr(damage_tall, case)
    ok, _ = make(lib_gds, run_dir / f"{case}_ok.gds", damage=False)
    bad, _ = make(lib_gds, run_dir / f"{case}.gds", damage=True)
    assert tall.run(ok, report=run_dir / "ok.lyrdb") == 0
    assert tall.run(bad, report=run_dir / "bad.lyrdb") > 0
    assert set(counts(run_dir / "bad.lyrdb")) == {rule}


def test_foreign_layer_is_refused(lib_gds, run_dir):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(lib_gds))
    ly.top_cells()[0].shapes(ly.layer(250, 0)).insert(db.Box(0, 0, 10, 10))
    p = run_dir / "foreign.gds"
    ly.write(str(p))
    with pytest.raises(tall.BadInput):
        tall.run(p)


def test_markers_keep_their_exact_coordinates(tmp_path):
    """A marker is saved at its own coordinates, not rounded to whole microns."""
    import klayout.db as db
    import klayout.rdb as rdb
    from cideq.checks.base import Report
    ly = db.Layout()
    ly.dbu = 0.001
    ly.create_cell("top")
    rep = Report("t", tmp_path / "t.gds", ly)
    rep.flag("tall.x", "test", "top", [db.Polygon(db.Box(1230, 2730, 1500, 3005)),
                                       db.Box(10, 20, 490, 5040),
                                       db.EdgePair(db.Edge(0, 0, 0, 170), db.Edge(150, 0, 150, 170))])
    path = rep.save(tmp_path / "t.lyrdb")
    back = rdb.ReportDatabase("t")
    back.load(str(path))
    got = sorted(str(v) for it in back.each_item() for v in it.each_value())
    assert got == sorted(["polygon: (1.23,2.73;1.23,3.005;1.5,3.005;1.5,2.73)",
                          "box: (0.01,0.02;0.49,5.04)",
                          "edge-pair: (0,0;0,0.17)/(0.15,0;0.15,0.17)"]), got


# ---------------------------------------------------------------- every rule at its limit (issue 7, item 8)
def _run(path, run_dir, tag, **kw):
    return tall.run(path, report=run_dir / f"{tag}.lyrdb", quiet=True, **kw)


@pytest.mark.parametrize("case", sorted(damage_tall.CASES))
def test_rule_at_its_limit(lib_gds, run_dir, case):
    """Just inside the limit: no finding at all.  One grid step (or one more step of the kit's
    own quantity) past it: the rule's finding, and no other rule's unless the damage breaks that
    rule too (named in the case)."""
    rule, make, also = damage_tall.CASES[case]
    inside, _ = make(lib_gds, run_dir / "inside.gds", damage=False)
    past, _ = make(lib_gds, run_dir / "past.gds", damage=True)
    assert _run(inside, run_dir, "inside") == {}
    got = _run(past, run_dir, "past")
    assert rule in got and set(got) - {rule} <= also, got


def _library_cells(lib_gds):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(lib_gds))
    return sorted(c.name for c in ly.top_cells())


@pytest.mark.parametrize("how", ["R0", "MX", "MY", "R180"])
def test_every_cell_in_every_orientation_is_clean(lib_gds, run_dir, how):
    """Each library cell flattened alone in each orientation (boundary on the origin): its row is
    the orientation it stands in, so nothing is found."""
    for name in _library_cells(lib_gds):
        w = damage_tall.width_of(lib_gds, name)
        ly, top = damage_tall.lone(lib_gds, name, f"{name}_{how}", damage_tall.orient(w, how))
        p, _ = damage_tall.save(ly, top, run_dir / f"{name}_{how}.gds")
        assert _run(p, run_dir, f"{name}_{how}") == {}, (name, how)


def test_clock_label_is_named_by_clk(lib_gds, run_dir):
    """A ring cell whose clock is labelled CLK: without --clk CLK the check refuses it (bad input,
    one line naming the label it looked for), never skips tall.c; with it, the clean cell passes
    and a broken ring is flagged."""
    import klayout.db as db
    from cideq.checks.base import BadInput

    def renamed(out, damage):
        p, top = damage_tall.ring_gap(lib_gds, out, damage=damage)
        ly = db.Layout()
        ly.read(str(p))
        damage_tall.relabel(ly, ly.cell(top), "Metal1.text", "CK", new_text="CLK")
        ly.write(str(p))
        return p
    ok, bad = renamed(run_dir / "ok.gds", False), renamed(run_dir / "bad.gds", True)
    with pytest.raises(BadInput) as e:
        _run(ok, run_dir, "ok_ck")
    assert "CK" in str(e.value) and "--clk" in str(e.value) and "\n" not in str(e.value)
    with pytest.raises(BadInput):
        _run(bad, run_dir, "bad_ck")
    assert _run(ok, run_dir, "ok_clk", clk="CLK") == {}
    assert set(_run(bad, run_dir, "bad_clk", clk="CLK")) == {"tall.c"}


def test_clock_label_missing_exits_2_on_the_command_line(lib_gds, run_dir):
    import subprocess
    import sys
    out = subprocess.run([sys.executable, "-m", "cideq.cli", "check", "tall", str(lib_gds), "--clk", "CLK",
                          "--report", str(run_dir / "lib.lyrdb")], capture_output=True, text=True)
    assert out.returncode == 2 and len(out.stderr.strip().splitlines()) == 1, out.stderr
    assert "CLK" in out.stderr and "--clk" in out.stderr


@pytest.mark.parametrize("clocked", [True, False])
def test_nmos_on_every_clock_phase_outside_a_ring_is_flagged(lib_gds, run_dir, clocked):
    """tall.c follows the clock through the cell (issue 18): a row tap | buf_1 | inv_1 | tap with
    the buffer's input labelled CK holds NMOS on the clock, on the clock inverted once and on the
    clock buffered, none in a ring: one finding each, its marker exactly that stage's NMOS gate,
    its note CK or '<net> (follows CK)', and nothing else.  With the input not labelled CK the
    same row has no clocked NMOS and no finding."""
    import klayout.db as db
    import ring_phases
    from cideq.checks.base import Layers, load
    gds, top, stages = ring_phases.chain(lib_gds, run_dir / "chain.gds", clocked)
    got = _run(gds, run_dir, "chain")
    if not clocked:
        assert got == {}
        return
    assert got == {"tall.c": 3}
    ly = load(gds)
    L = Layers(ly, ly.cell(top), tall.Rules())
    from lyrdb import items as report_items
    items = [(cell, note, shape) for _, cell, note, shape in report_items(run_dir / "chain.lyrdb", "tall.c")]
    for stage, (x0, x1) in stages.items():
        want = L.ngate & db.Region(db.Box(x0, -1000, x1, 6000))
        hit = [note for _, note, shape in items if (shape ^ want).is_empty()]
        assert not want.is_empty() and len(hit) == 1, (stage, [(n, s.bbox()) for _, n, s in items])
        note = hit[0]
        assert (note == "CK") == (stage == "CK") and (stage == "CK" or note.endswith("(follows CK)"))
