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
