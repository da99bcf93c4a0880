"""make temp-sweep: every clocked cell and the kit flip-flop in the divider bench
(docs/bench.md) at mos_tt/1.20 V, mos_ss/1.08 V, mos_ff/1.32 V x -40, 27, 125 °C.

    python -m cideq.sim.sweep [--jobs N] [--cells a,b] [--corners tt,ss,ff]
        [--temps -40,27,125] [--out reports/temp_sweep.csv] [--png-dir build/reports]

Writes the CSV (only when every figure was measured and confirmed; otherwise the rows
go to <out>.partial beside the PNGs and the exit code is 1) and one PNG per cell
(toggle rates against temperature, a line per corner, the kit flip-flop beside it).
Progress "run N of M" on stderr; at most --jobs ngspice processes at a time.
"""
from __future__ import annotations

import argparse
import csv
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import divbench as b
from .extract import repo_root

COLUMNS = ("cell", "corner", "vdd_V", "temp_C", "clock_driver", "ck_cap_fF", "fmax_GHz",
           "fmax50_GHz", "fmin_MHz", "droop_node", "tcq_rise_ps", "tcq_fall_ps",
           "E_dut_fJ", "E_clk_fJ")
REPORT = "reports/temp_sweep.csv"
FIGURES = ("fmax", "fmin", "points")


class Progress:
    """Counts ngspice runs (cache hits included) and prints "run N of M" on stderr."""

    def __init__(self, total, stream=sys.stderr):
        self.total, self.n, self.stream = total, 0, stream
        self.lock = threading.Lock()

    def __call__(self, folder):
        with self.lock:
            self.n += 1
            print(f"run {self.n} of {self.total}", file=self.stream, flush=True)

    def skip(self, k):
        """Planned runs a task did not need (e.g. fmin below the range): counted, not printed."""
        with self.lock:
            self.n += k


def plan(duts, corners, temps, figures=FIGURES) -> list:
    """[(dut, corner, temp, figure)] and the run count of each task."""
    tasks = []
    for d in duts:
        for c in corners:
            for t in temps:
                if "fmax" in figures:
                    tasks.append((d, c, t, "fmax", b.FMAX_RUNS + b.FMAX50_RUNS))
                if "fmin" in figures and d.dynamic:
                    tasks.append((d, c, t, "fmin", b.FMIN_RUNS))
                if "points" in figures:
                    tasks.append((d, c, t, "points", b.POINT_RUNS))
    return tasks


def run_task(d, corner, temp, figure) -> dict:
    """The figures of one task, as report fields (strings)."""
    if figure == "fmax":
        full = b.fmax(d, corner, temp)
        half = b.fmax(d, corner, temp, "50", lo=full["f"])
        for name, r in (("fmax", full), ("fmax50", half)):
            if not r["confirmed"]:
                raise b.BenchError(f"{d.cell} {name} {r['f'] / 1e9:.4f} GHz not confirmed: it "
                                   f"still divides at {r['above'] / 1e9:.4f} GHz "
                                   f"({corner}, {temp:g} C)")
        return {"fmax_GHz": f"{full['f'] / 1e9:.3f}", "fmax50_GHz": f"{half['f'] / 1e9:.3f}"}
    if figure == "fmin":
        r = b.fmin(d, corner, temp)
        if r["f"] is None:
            if isinstance(b.PROGRESS, Progress):        # 2 x 2 runs at the range's ends
                b.PROGRESS.skip(b.FMIN_RUNS - 2 * len(b.STARTS))
            return {"fmin_MHz": f"<{b.FMIN_RANGE[0] / 1e6:g}", "droop_node": ""}
        return {"fmin_MHz": f"{r['f'] / 1e6:.4g}",
                "droop_node": r["droop"][0][1] if r["droop"] else ""}
    if figure == "points":
        rise, fall = b.tcq(d, corner, temp)
        e = b.energy(d, corner, temp)
        return {"tcq_rise_ps": f"{rise * 1e12:.1f}", "tcq_fall_ps": f"{fall * 1e12:.1f}",
                "E_dut_fJ": "" if e is None else f"{e[0] * 1e15:.2f}",
                "E_clk_fJ": "" if e is None else f"{e[1] * 1e15:.2f}"}
    raise ValueError(figure)


def measure(duts, corners, temps, jobs=2, figures=FIGURES, progress=True):
    """Run every task with at most `jobs` at a time.  Returns (rows, errors): rows is
    {(cell, corner, temp): {column: value}}."""
    tasks = plan(duts, corners, temps, figures)
    prog = Progress(sum(n for *_, n in tasks) + 2 * len(duts)) if progress else None
    b.PROGRESS = prog
    rows, errors = {}, []
    try:
        for d in duts:                       # extraction, pin capacitances, driver
            c_ck, _ = b.caps(d)
            if prog:
                prog(None)
                prog(None)
            for c in corners:
                for t in temps:
                    rows[(d.cell, c, t)] = {
                        "cell": d.cell, "corner": c, "vdd_V": f"{b.CORNERS[c][1]:.2f}",
                        "temp_C": f"{t:g}", "clock_driver": "-".join(map(str, b.driver(d))),
                        "ck_cap_fF": f"{c_ck * 1e15:.2f}"}

        def one(task):
            d, c, t, fig, _ = task
            try:
                return task, run_task(d, c, t, fig), None
            except (b.BenchError, RuntimeError) as e:
                return task, {}, str(e)

        with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
            for (d, c, t, fig, _), fields, err in ex.map(one, tasks):
                rows[(d.cell, c, t)].update(fields)
                if err:
                    errors.append(f"{d.cell} {c} {t:g} C {fig}: {err}")
    finally:
        b.PROGRESS = None
    return rows, errors


def write_csv(rows: dict, out: Path):
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as f:
        w = csv.DictWriter(f, COLUMNS, lineterminator="\n")
        w.writeheader()
        for key in rows:
            w.writerow({k: rows[key].get(k, "") for k in COLUMNS})


def read_report(path) -> list:
    """Rows of a report as dicts; refuses a file without the report's columns."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no report {path}")
    with open(path, newline="") as f:
        r = csv.DictReader(f)
        if tuple(r.fieldnames or ()) != COLUMNS:
            raise ValueError(f"{path}: columns {r.fieldnames} are not {list(COLUMNS)}")
        return list(r)


def plot(rows: list, out_dir: Path) -> list:
    """One PNG per cideq cell: fmax and fmin against temperature, a line per corner,
    the kit flip-flop's fmax beside it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out_dir.mkdir(parents=True, exist_ok=True)
    cells = sorted({r["cell"] for r in rows})
    kit_rows = [r for r in rows if r["cell"] == b.KIT_FF]
    colours = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
    written = []
    for cell in cells:
        if cell == b.KIT_FF:
            continue
        mine = [r for r in rows if r["cell"] == cell]
        fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(10, 4))
        for corner, col in colours.items():
            for src, style, label in ((mine, "-o", cell), (kit_rows, "--s", b.KIT_FF)):
                pts = sorted((float(r["temp_C"]), float(r["fmax_GHz"])) for r in src
                             if r["corner"] == corner and r["fmax_GHz"])
                if pts:
                    ax1.plot(*zip(*pts), style, color=col, label=f"{label} {corner}")
            pts = sorted((float(r["temp_C"]), float(r["fmin_MHz"])) for r in mine
                         if r["corner"] == corner and r["fmin_MHz"]
                         and not r["fmin_MHz"].startswith("<"))
            if pts:
                ax2.semilogy(*zip(*pts), "-o", color=col, label=f"{cell} {corner}")
        ax1.set(xlabel="temperature (°C)", ylabel="highest toggle rate (GHz)",
                title="highest toggle rate (full swing)")
        ax2.set(xlabel="temperature (°C)", ylabel="lowest toggle rate (MHz)",
                title="lowest toggle rate")
        for ax in (ax1, ax2):
            ax.grid(True, alpha=0.3)
            ax.legend(fontsize=7)
        fig.suptitle(f"{cell}: divider bench (docs/bench.md)")
        fig.tight_layout()
        path = out_dir / f"{cell}_toggle.png"
        fig.savefig(path, dpi=100)
        plt.close(fig)
        written.append(path)
    return written


# ---------------------------------------------------------------- README table, targets
def _get(rows, cell, corner, temp, col):
    for r in rows:
        if r["cell"] == cell and r["corner"] == corner and float(r["temp_C"]) == temp:
            return r[col]
    return ""


def table(rows: list) -> str:
    """The README's figures, generated from the report (Markdown)."""
    temps = sorted({float(r["temp_C"]) for r in rows})
    corners = [c for c in b.CORNERS if any(r["corner"] == c for r in rows)]
    cells = sorted({r["cell"] for r in rows}, key=lambda c: (c == b.KIT_FF, c))
    head = (["cell", "corner"] + [f"fmax {t:g} °C (50 %)" for t in temps] +
            [f"fmin {t:g} °C" for t in temps] + ["E_dut + E_clk at 4 GHz, 27 °C"])
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for cell in cells:
        for c in corners:
            row = [f"`{cell}`", c]
            for t in temps:
                f, f50 = (_get(rows, cell, c, t, k) for k in ("fmax_GHz", "fmax50_GHz"))
                row.append(f"{f} GHz ({f50})" if f else "")
            for t in temps:
                f = _get(rows, cell, c, t, "fmin_MHz")
                row.append(f"{f} MHz" if f else "static")
            e, ec = (_get(rows, cell, c, 27.0, k) for k in ("E_dut_fJ", "E_clk_fJ"))
            row.append(f"{e} + {ec} fJ" if e else "does not divide")
            out.append("| " + " | ".join(row) + " |")
    return "\n".join(out) + "\n"


TARGET_FMAX = ("ss", 125.0, 6.0)        # GHz, the 4 GHz input with 50 % margin
TARGET_RATIO = 1.8                      # x the kit flip-flop, every corner x temperature
TARGET_FMIN = ("ff", 125.0, 1.0)        # MHz
ISSUE = 5
TARGET_STATIC_RATIO = 1.3               # the resettable static divide-by-2 x the kit flip-flop
ISSUE_STATIC = 8


def div2_tspc(rows) -> list:
    """The TSPC divide-by-2 cells of the report (cideq_tspc_div2, cideq_tspc_div2_<n>; not the
    2/3 prescaler cideq_tspc_div23)."""
    return sorted({r["cell"] for r in rows if re.fullmatch(r"cideq_tspc_div2(_\d+)?", r["cell"])})


def div2_static(rows) -> list:
    return sorted({r["cell"] for r in rows if r["cell"].startswith("cideq_msr_div2")})


def worst_kit_ratio(rows, cell):
    """(smallest fmax(cell) / fmax(kit flip-flop), corner, temp) over the report, or None."""
    worst = None
    for corner in b.CORNERS:
        for temp in b.TEMPS:
            a, k = (_get(rows, x, corner, temp, "fmax_GHz") for x in (cell, b.KIT_FF))
            if a and k:
                r = float(a) / float(k)
                if worst is None or r < worst[0]:
                    worst = (r, corner, temp)
    return worst


def targets(rows: list) -> list:
    """[(figure, target, measured, met, issue)] for the bench's targets.  Issue 5: the fmax
    targets apply to the fastest TSPC divide-by-2 at ss 125 °C (the 4 GHz stage's cell); the
    fmin target to every TSPC divide-by-2.  Issue 8: every resettable static divide-by-2's
    fmax against the kit flip-flop's, at every corner x temperature."""
    return _targets_tspc(rows) + _targets_static(rows)


def _targets_static(rows: list) -> list:
    out = []
    for cell in div2_static(rows):
        worst = worst_kit_ratio(rows, cell)
        if worst:
            out.append((f"{cell} fmax / {b.KIT_FF} fmax, every corner x temperature",
                        f">= {TARGET_STATIC_RATIO:g}", f"{worst[0]:.2f} ({worst[1]} {worst[2]:g}C)",
                        worst[0] >= TARGET_STATIC_RATIO, ISSUE_STATIC))
    return out


def fastest_tspc(rows: list) -> tuple:
    """(cell, fmax GHz): the TSPC divide-by-2 with the largest fmax at the fmax target's
    corner and temperature (TARGET_FMAX), the one the targets are judged on; the first in
    name order on a tie; None without TSPC divide-by-2 rows."""
    c, t, _ = TARGET_FMAX
    best = None
    for cell in div2_tspc(rows):
        f = float(_get(rows, cell, c, t, "fmax_GHz") or 0)
        if best is None or f > best[1]:
            best = (cell, f)
    return best


def _targets_tspc(rows: list) -> list:
    out = []
    cells = div2_tspc(rows)
    if not cells:
        return out
    c, t, goal = TARGET_FMAX
    fast, f = fastest_tspc(rows)
    out.append((f"TSPC div2 fmax {c} {t:g}C (fastest: {fast})", f">= {goal:g} GHz",
                f"{f:.3f} GHz", f >= goal, ISSUE))
    worst = worst_kit_ratio(rows, fast)
    if worst:
        out.append((f"{fast} fmax / {b.KIT_FF} fmax, every corner x temperature",
                    f">= {TARGET_RATIO:g}", f"{worst[0]:.2f} ({worst[1]} {worst[2]:g}C)",
                    worst[0] >= TARGET_RATIO, ISSUE))
    c, t, goal = TARGET_FMIN
    for cell in cells:
        v = _get(rows, cell, c, t, "fmin_MHz")
        val = float(v.lstrip("<")) if v else float("inf")
        out.append((f"{cell} fmin {c} {t:g}C", f"<= {goal:g} MHz", f"{v} MHz", val <= goal,
                    ISSUE))
    return out


def unmet_rows(rows: list) -> list:
    """tests/unmet.csv rows (figure, target, measured, issue) of the targets not met."""
    return [(f, t, m, str(i)) for f, t, m, ok, i in targets(rows) if not ok]


def _list(s, conv=str):
    return [conv(x) for x in s.split(",") if x.strip()]


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m cideq.sim.sweep", description=__doc__,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--jobs", type=int, default=2)
    p.add_argument("--cells", help="comma list (default: every clocked cell and the kit FF)")
    p.add_argument("--corners", default="tt,ss,ff")
    p.add_argument("--temps", default="-40,27,125")
    p.add_argument("--out", default=REPORT)
    p.add_argument("--png-dir", default="build/reports")
    p.add_argument("--figures", default=",".join(FIGURES),
                   help="comma list of fmax, fmin, points (default: all)")
    p.add_argument("--table", metavar="REPORT", help="print the README table of REPORT")
    p.add_argument("--unmet", metavar="REPORT", help="print the unmet.csv rows of REPORT")
    a = p.parse_args(argv)
    root = repo_root()
    if a.table or a.unmet:
        try:
            rows = read_report(a.table or a.unmet)
        except (FileNotFoundError, ValueError) as e:
            print(f"error: {e}", file=sys.stderr)
            return 2
        if a.table:
            print(table(rows), end="")
        else:
            w = csv.writer(sys.stdout, lineterminator="\n")
            for r in unmet_rows(rows):
                w.writerow(r)
        return 0
    out = Path(a.out) if Path(a.out).is_absolute() else root / a.out
    try:
        duts = b.library_duts()
        names = _list(a.cells) if a.cells else list(duts)
        unknown = [n for n in names if n not in duts]
        if unknown:
            raise b.BenchError(f"unknown cell(s) {', '.join(unknown)} (known: {', '.join(duts)})")
        corners = _list(a.corners)
        bad = [c for c in corners if c not in b.CORNERS]
        if bad:
            raise b.BenchError(f"unknown corner(s) {', '.join(bad)} (known: tt, ss, ff)")
        temps = _list(a.temps, float)
        if not out.parent.is_dir() or (out.exists() and not out.is_file()):
            raise b.BenchError(f"cannot write {out}")
        if out.suffix != ".csv":
            raise b.BenchError(f"{out}: the report is a .csv file")
        figures = _list(a.figures)
        bad = [f for f in figures if f not in FIGURES]
        if bad:
            raise b.BenchError(f"unknown figure(s) {', '.join(bad)} (known: {', '.join(FIGURES)})")
        rows, errors = measure([duts[n] for n in names], corners, temps, a.jobs, figures)
    except (b.BenchError, b.kit.NoKit, FileNotFoundError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    png = Path(a.png_dir) if Path(a.png_dir).is_absolute() else root / a.png_dir
    if errors:
        part = png / (out.name + ".partial")
        write_csv(rows, part)
        for e in errors:
            print(f"error: {e}", file=sys.stderr)
        print(f"temp-sweep: {len(errors)} figure(s) failed; rows so far in {part} "
              f"({out} not written)", file=sys.stderr)
        return 1
    write_csv(rows, out)
    written = plot(read_report(out), png)
    print(f"temp-sweep: {len(rows)} rows -> {out}; plots: "
          f"{', '.join(str(w) for w in written)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
