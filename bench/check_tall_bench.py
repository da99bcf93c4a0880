#!/usr/bin/env python3
"""Benchmark (issue 7): `cideq check tall` against the kit's DRC on the same GDS, in one run.

    .venv/bin/python bench/check_tall_bench.py [--runs 3] [--warmup 1] [--sizes 10,20,40]
                                               [--cpu 0] [--out reports/check_tall_bench.md]

Draws the library (build/lib.gds), writes TSPC arrays of n × n cideq_tspc_div2 with taps
(tests/cases/arrays.py) into build/run/bench_tall/, then times whole processes, each command
alternated with its partner run by run (A B A B ...) after `--warmup` uncounted pairs:

  (a) the 40 × 40 array:  cideq check tall  vs  kit run_drc.py (deep, --no_density, --mp=1,
      --density_thr=1, KIT_NOTES) on the same GDS and top cell;
  (b) the kit's sg13g2_stdcell.gds: it has no top cell of its own (one top cell per standard
      cell), so both run on one of them, --cell/--topcell sg13g2_dfrbp_1; check tall also on
      the whole library (every top cell), alone;
  (c) scaling: check tall on every --sizes array.

Wall time from the clock, CPU time (user + sys, the process and everything it waited for) from
the kernel's accounting of finished children.  A timing figure is a benchmark, never a test:
nothing here passes or fails on a time.  The Markdown tables go to --out, above its line
KEEP (notes below it are kept).  A command that
crashes (exit status other than 0 = clean, 1 = findings) stops the benchmark.
"""
import argparse
import os
import platform
import resource
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import arrays                                          # noqa: E402
from cideq import kit                                   # noqa: E402
from cideq.draw import draw_all                         # noqa: E402
from cideq.signoff import kit_env, kit_python          # noqa: E402
from cideq.signoff.drc import RUN_DRC, count_lyrdb     # noqa: E402

KIT_CELL = "sg13g2_dfrbp_1"
WORK = ROOT / "build" / "run" / "bench_tall"
KEEP = "<!-- kept: the benchmark rewrites the report above this line only -->"


def run_timed(cmd, env=None, cpu=None):
    """(wall s, cpu s, exit status) of one whole process."""
    if cpu:
        cmd = ["taskset", "-c", cpu, *cmd]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.perf_counter()
    p = subprocess.run(cmd, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, env=env, text=True)
    wall = time.perf_counter() - t0
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if p.returncode not in (0, 1):
        sys.exit(f"check_tall_bench: {' '.join(map(str, cmd))} exited {p.returncode}:\n{p.stderr[-2000:]}")
    return wall, cpu_s, p.returncode


def check_cmd(gds, report, cell=None):
    cmd = [sys.executable, "-m", "cideq.cli", "check", "tall", str(gds), "--report", str(report)]
    return cmd + (["--cell", cell] if cell else [])


def drc_cmd(gds, top, run_dir):
    return [kit_python(), str(kit.path(RUN_DRC)), f"--path={gds}", f"--topcell={top}", "--run_mode=deep",
            "--no_density", "--mp=1", "--density_thr=1", f"--run_dir={run_dir}"]


def series(cmds, runs, warmup, cpu, fresh=()):
    """Run the commands in turn, runs + warmup times; [[(wall, cpu, rc)] per command], warm-up
    dropped.  Folders in `fresh` are emptied before every round (the kit writes its run_dir)."""
    out = [[] for _ in cmds]
    for i in range(warmup + runs):
        for k, (cmd, env) in enumerate(cmds):
            for d in fresh:
                shutil.rmtree(d, ignore_errors=True)
                d.mkdir(parents=True)
            r = run_timed(cmd, env, cpu)
            if i >= warmup:
                out[k].append(r)
    return out


def mmm(xs, fmt="{:.2f}"):
    return " / ".join(fmt.format(v) for v in (min(xs), statistics.median(xs), max(xs)))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--runs", type=int, default=3)
    ap.add_argument("--warmup", type=int, default=1)
    ap.add_argument("--sizes", default="10,20,40")
    ap.add_argument("--cpu", default=None, help="taskset CPU list for every command (e.g. 0)")
    ap.add_argument("--out", default=str(ROOT / "reports" / "check_tall_bench.md"))
    a = ap.parse_args(argv)
    sizes = sorted({int(s) for s in a.sizes.split(",")} | {40})
    WORK.mkdir(parents=True, exist_ok=True)
    draw_all(ROOT / "cells", ROOT / "build")
    lib = ROOT / "build" / "lib.gds"
    grids = {n: arrays.tspc_array(n, n, WORK / f"tspc_array_{n}x{n}.gds", lib) for n in sizes}
    env = kit_env()
    kit_gds = kit.path(kit.STDCELL_GDS)

    # (a) the 40 × 40 array, check tall against the kit DRC, alternated
    gds, top = grids[40]
    drc_dir = WORK / "drc_array"
    (chk, drc) = series([(check_cmd(gds, WORK / "array.tall.lyrdb"), None), (drc_cmd(gds, top, drc_dir), env)],
                        a.runs, a.warmup, a.cpu, fresh=[drc_dir])
    drc_found = sum(sum(count_lyrdb(p).values()) for p in drc_dir.glob("*_full.lyrdb"))
    rows = [("(a) " + f"{top} ({gds.name})", chk, drc, f"check {chk[0][2] and 'findings' or 'clean'}, "
             f"kit DRC {drc_found} item(s)")]

    # (b) the kit library: one top cell both ways; check tall on every top cell alone
    kdir = WORK / "drc_kit"
    (kchk, kdrc) = series([(check_cmd(kit_gds, WORK / "kit_cell.tall.lyrdb", KIT_CELL), None),
                           (drc_cmd(kit_gds, KIT_CELL, kdir), env)], a.runs, a.warmup, a.cpu, fresh=[kdir])
    kfound = sum(sum(count_lyrdb(p).values()) for p in kdir.glob("*_full.lyrdb"))
    rows.append((f"(b) {KIT_CELL} (sg13g2_stdcell.gds)", kchk, kdrc,
                 f"check exit {kchk[0][2]} (not a tall-template cell), kit DRC {kfound} item(s)"))
    (klib,) = series([(check_cmd(kit_gds, WORK / "kit_lib.tall.lyrdb"), None)], a.runs, a.warmup, a.cpu)

    # (c) scaling of check tall alone
    scale = {}
    for n in sizes:
        (scale[n],) = series([(check_cmd(grids[n][0], WORK / f"a{n}.tall.lyrdb"), None)],
                             a.runs, a.warmup, a.cpu)

    lines = [
        "# cideq check tall against the kit DRC (issue 7)",
        "",
        f"`bench/check_tall_bench.py --runs {a.runs} --warmup {a.warmup} --sizes {a.sizes}"
        + (f" --cpu {a.cpu}" if a.cpu else "") + "`, one run, "
        f"{time.strftime('%Y-%m-%d')}, {platform.machine()}, {os.cpu_count()} cores (shared machine: "
        "read medians and ratios).  Whole processes, each command alternated with its partner "
        "after the warm-up; seconds min / median / max; ratio = check / kit DRC pair by pair.  "
        "Kit DRC: `run_drc.py --run_mode=deep --no_density --mp=1 --density_thr=1` (main deck "
        "and sg13g2_maximal).",
        "",
        "| layout | check tall wall s | kit DRC wall s | ratio (wall) min / median / max | check CPU s (median) | kit DRC CPU s (median) | findings |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, c, d, note in rows:
        ratio = [x[0] / y[0] for x, y in zip(c, d)]
        lines.append(f"| {name} | {mmm([x[0] for x in c])} | {mmm([x[0] for x in d])} | "
                     f"{mmm(ratio, '{:.3f}')} | {statistics.median(x[1] for x in c):.2f} | "
                     f"{statistics.median(x[1] for x in d):.2f} | {note} |")
    lines += [
        "",
        f"check tall on the whole sg13g2_stdcell.gds (every one of its top cells): "
        f"{mmm([x[0] for x in klib])} s wall.",
        "",
        "Scaling of check tall (TSPC arrays with taps, tests/cases/arrays.py):",
        "",
        "| array | placements | check tall wall s min / median / max | CPU s (median) |",
        "|---|---|---|---|",
    ]
    for n in sizes:
        import klayout.db as db
        ly = db.Layout()
        ly.read(str(grids[n][0]))
        k = len(list(ly.cell(grids[n][1]).each_inst()))
        lines.append(f"| {n} × {n} | {k} | {mmm([x[0] for x in scale[n]])} | "
                     f"{statistics.median(x[1] for x in scale[n]):.2f} |")
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    kept = out.read_text().split(KEEP, 1) if out.exists() else []
    tail = KEEP + kept[1] if len(kept) == 2 else ""
    out.write_text("\n".join(lines) + "\n" + ("\n" + tail if tail else ""))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
