"""flow/div16/tapcell.tcl on rows of any length: a tap on both ends of every row and no gap
between neighbouring taps longer than CIDEQ_TAP_DISTANCE = 2 × tall.tap_distance.

"Gap" is edge to edge (the stretch of row without a tap), as `cideq check tall` measures:
the ptap and ntap of cideq_tap span its whole width, and rule tall.d wants every Activ within
tall.tap_distance of them.  One OpenROAD process places the taps in rows of 1 .. 420 sites
(0.48 .. 201.6 µm) of CideqTallSite made directly in the database.
"""
import os
import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

from cideq.rules import Rules

ROOT = Path(__file__).resolve().parents[1]
TAPCELL = ROOT / "flow" / "div16" / "tapcell.tcl"
LEF = ROOT / "lef" / "cideq_tall.lef"
R = Rules()
SITE = R.nm("tall.site_width")
LIMIT = 2 * R.nm("tall.tap_distance")          # nm, tall.tap_policy
ROW_SITES = list(range(1, 421))

DRIVER = r"""
read_lef $::env(CIDEQ_TECH_LEF)
read_lef $::env(CIDEQ_CELL_LEF)
set db [ord::get_db]
set block [odb::dbBlock_create [odb::dbChip_create $db [$db getTech]] taps]
set site NULL
foreach lib [$db getLibs] { set s [$lib findSite CideqTallSite]; if { $s != "NULL" } { set site $s } }
if { $site == "NULL" } { error "no CideqTallSite" }
set sw [$site getWidth]
set y 0
set w 0
set i 0
foreach ns $::env(CIDEQ_ROW_SITES) {
  odb::dbRow_create $block ROW_$i $site 0 $y [expr { $i % 2 ? "MX" : "R0" }] HORIZONTAL $ns $sw
  set y [expr { $y + [$site getHeight] }]
  set w [expr { max($w, $ns * $sw) }]
  incr i
}
$block setDieArea [odb::new_Rect 0 0 $w $y]
source $::env(CIDEQ_TAPCELL)
foreach row [$block getRows] { set b [$row getBBox]; puts "ROW [$b yMin] [$b xMin] [$b xMax]" }
foreach inst [$block getInsts] {
  set b [$inst getBBox]
  puts "TAP [$b yMin] [$b xMin] [$b xMax] [[$inst getMaster] getName] [$inst getPlacementStatus]"
}
"""


def tap_problems(x0, x1, taps, limit):
    """What is wrong with the taps [(xmin, xmax)] of the row x0..x1: a missing end tap, an overlap,
    a gap (edge to edge) longer than limit.  [] when the row is right."""
    t = sorted(taps)
    if not t:
        return ["no tap"]
    out = []
    if t[0][0] != x0:
        out.append(f"no tap on the left end ({t[0][0]} != {x0})")
    if t[-1][1] != x1:
        out.append(f"no tap on the right end ({t[-1][1]} != {x1})")
    for a, b in zip(t, t[1:]):
        if b[0] < a[1]:
            out.append(f"taps overlap at {a} {b}")
        elif b[0] - a[1] > limit:
            out.append(f"gap {b[0] - a[1]} > {limit} between {a} and {b}")
    return out


def place(kit_root, tmp_path, sites, distance):
    if not shutil.which("openroad"):
        pytest.fail("no openroad on PATH", pytrace=False)
    (tmp_path / "drive.tcl").write_text(DRIVER)
    env = dict(os.environ, CIDEQ_TECH_LEF=str(kit_root / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"),
               CIDEQ_CELL_LEF=str(LEF), CIDEQ_TAPCELL=str(TAPCELL), CIDEQ_TAP_DISTANCE=str(distance),
               CIDEQ_ROW_SITES=" ".join(map(str, sites)))
    return subprocess.run(["openroad", "-exit", "-no_splash", "-threads", "1", str(tmp_path / "drive.tcl")],
                          capture_output=True, text=True, env=env, cwd=tmp_path)


def test_taps_on_rows_of_every_length(kit_root, tmp_path):
    out = place(kit_root, tmp_path, ROW_SITES, 2 * R("tall.tap_distance"))
    assert out.returncode == 0, (out.stdout + out.stderr)[-3000:]
    rows, taps = {}, defaultdict(list)
    for line in out.stdout.splitlines():
        w = line.split()
        if w[:1] == ["ROW"]:
            rows[int(w[1])] = (int(w[2]), int(w[3]))
        elif w[:1] == ["TAP"]:
            assert w[4:] == ["cideq_tap", "FIRM"], line
            taps[int(w[1])].append((int(w[2]), int(w[3])))
    assert sorted(x1 - x0 for x0, x1 in rows.values()) == [n * SITE for n in ROW_SITES]
    tap_w = {b - a for t in taps.values() for a, b in t}
    assert tap_w == {SITE}, tap_w
    gap_max = LIMIT // SITE                   # whole sites
    worst = 0
    for y, (x0, x1) in rows.items():
        assert tap_problems(x0, x1, taps[y], LIMIT) == [], ((x1 - x0) / 1000, sorted(taps[y]))
        t = sorted(taps[y])
        worst = max([worst] + [b[0] - a[1] for a, b in zip(t, t[1:])])
        # and no more taps than needed: span / (gap_max + 1) gaps, rounded up
        span = (x1 - x0) // SITE - 1
        assert len(t) == -(-span // (gap_max + 1)) + 1, ((x1 - x0) / 1000, t)
    assert worst == gap_max * SITE            # 29.76 µm: the longest whole-site gap within 30 µm
    print(f"{len(rows)} rows, {sum(map(len, taps.values()))} taps, worst gap {worst / 1000} µm")


def test_gap_checker_is_tight():
    tap = SITE
    # one gap exactly at the limit passes; one nm more fails
    assert tap_problems(0, 2 * tap + LIMIT, [(0, tap), (tap + LIMIT, 2 * tap + LIMIT)], LIMIT) == []
    assert tap_problems(0, 2 * tap + LIMIT + 1, [(0, tap), (tap + LIMIT + 1, 2 * tap + LIMIT + 1)],
                        LIMIT) != []
    # on the site grid: 62 sites (29.76 µm) pass, 63 (30.24 µm, the old script's start-to-start pitch) fail
    g = LIMIT // SITE
    assert tap_problems(0, (g + 2) * SITE, [(0, tap), ((g + 1) * SITE, (g + 2) * SITE)], LIMIT) == []
    assert tap_problems(0, (g + 3) * SITE, [(0, tap), ((g + 2) * SITE, (g + 3) * SITE)], LIMIT) != []
    # an end without a tap, overlapping taps
    assert tap_problems(0, 10 * SITE, [(0, tap)], LIMIT) != []
    assert tap_problems(0, 10 * SITE, [(9 * SITE, 10 * SITE)], LIMIT) != []
    assert tap_problems(0, tap, [(0, tap), (0, tap)], LIMIT) != []
    assert tap_problems(0, tap, [], LIMIT) != []


def test_the_gap_is_what_check_tall_measures(lib_gds):
    """The ptap and ntap of cideq_tap span its whole width: tall.d's distance from a tie is the
    distance from the tap's edge, so the gap edge to edge is what the check sees."""
    import klayout.db as db
    from cideq.checks.base import Layers
    ly = db.Layout()
    ly.read(str(lib_gds))
    L = Layers(ly, ly.cell("cideq_tap"), R)
    w = L["prBoundary.boundary"].bbox().width()
    assert w == SITE
    for tie in (L.ptap, L.ntap):
        b = tie.bbox()
        assert b.left <= 0 and b.right >= w and (db.Region(db.Box(0, b.bottom, w, b.top)) - tie).is_empty()


def test_bad_tap_distance_is_one_clear_error(kit_root, tmp_path):
    out = place(kit_root, tmp_path, [10], "thirty")
    assert out.returncode != 0
    assert "cideq tapcell: CIDEQ_TAP_DISTANCE must be a positive number of um" in out.stdout + out.stderr
