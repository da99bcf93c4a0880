"""`make temp-sweep` (python -m cideq.sim.sweep): bad input gets one line and exit 2 and
overwrites nothing; the README table and the unmet rows are pure functions of a report;
the targets flip exactly at their limits (no ngspice)."""
import csv
from pathlib import Path

import pytest

from cideq.sim import sweep

ROW = dict.fromkeys(sweep.COLUMNS, "")


def report(tmp_path, rows):
    p = tmp_path / "r.csv"
    with open(p, "w", newline="") as f:
        w = csv.DictWriter(f, sweep.COLUMNS, lineterminator="\n")
        w.writeheader()
        for r in rows:
            w.writerow(dict(ROW, **r))
    return p


@pytest.mark.parametrize("args,msg", [
    (["--cells", "cideq_nope"], "unknown cell"),
    (["--corners", "xx"], "unknown corner"),
    (["--figures", "speed"], "unknown figure"),
    (["--out", "/nonexistent/dir/r.csv"], "cannot write"),
    (["--out", "build/r.txt"], "is a .csv file"),
])
def test_bad_input_one_line_exit_2(args, msg, capsys):
    assert sweep.main(args) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and msg in err[0], err


def test_bad_input_leaves_the_report_alone(tmp_path, capsys):
    out = tmp_path / "keep.csv"
    out.write_text("precious\n")
    assert sweep.main(["--cells", "cideq_nope", "--out", str(out)]) == 2
    assert out.read_text() == "precious\n"


def test_table_and_unmet_need_a_report(tmp_path, capsys):
    assert sweep.main(["--table", str(tmp_path / "none.csv")]) == 2
    bad = tmp_path / "bad.csv"
    bad.write_text("cell,corner\nx,tt\n")
    assert sweep.main(["--unmet", str(bad)]) == 2


def rows_for(fmax_ss125, kit_ratio, fmin_ff125):
    """One TSPC cell and the kit FF at every corner x temperature."""
    out = []
    for c in ("tt", "ss", "ff"):
        for t in ("-40", "27", "125"):
            f = fmax_ss125 if (c, t) == ("ss", "125") else 5.0
            out.append({"cell": "cideq_tspc_div2", "corner": c, "temp_C": t,
                        "fmax_GHz": f"{f:.3f}", "fmax50_GHz": f"{f:.3f}",
                        "fmin_MHz": f"{fmin_ff125:g}" if (c, t) == ("ff", "125") else "0.1"})
            out.append({"cell": "sg13g2_dfrbp_1", "corner": c, "temp_C": t,
                        "fmax_GHz": f"{f / kit_ratio:.6f}", "fmax50_GHz": f"{f / kit_ratio:.6f}"})
    return out


@pytest.mark.parametrize("fmax,met", [(5.999, False), (6.0, True)])
def test_fmax_target_limit(tmp_path, fmax, met):
    t = sweep.targets(sweep.read_report(report(tmp_path, rows_for(fmax, 2.0, 0.5))))
    assert t[0][3] is met and "cideq_tspc_div2" in t[0][0]


@pytest.mark.parametrize("ratio,met", [(1.799, False), (1.801, True)])
def test_kit_ratio_target_limit(tmp_path, ratio, met):
    t = sweep.targets(sweep.read_report(report(tmp_path, rows_for(6.5, ratio, 0.5))))
    assert t[1][3] is met


@pytest.mark.parametrize("fmin,met", [(1.001, False), (1.0, True), ("<0.001", True)])
def test_fmin_target_limit(tmp_path, fmin, met):
    rows = rows_for(6.5, 2.0, 0.5)
    for r in rows:
        if r["cell"] == "cideq_tspc_div2" and (r["corner"], r["temp_C"]) == ("ff", "125"):
            r["fmin_MHz"] = str(fmin)
    t = sweep.targets(sweep.read_report(report(tmp_path, rows)))
    assert t[2][3] is met
    assert [u[0] for u in sweep.unmet_rows(sweep.read_report(report(tmp_path, rows)))] == \
        ([] if met else [t[2][0]])


@pytest.mark.parametrize("ratio,met", [(1.299, False), (1.301, True)])
def test_static_divider_kit_ratio_target_limit(tmp_path, ratio, met):
    """Issue 8: the resettable static divide-by-2 at >= 1.3 x the kit flip-flop; the worst
    corner x temperature decides, and only that target's row is unmet."""
    rows = rows_for(6.5, 2.0, 0.5)
    kit = {(r["corner"], r["temp_C"]): float(r["fmax_GHz"]) for r in rows
           if r["cell"] == "sg13g2_dfrbp_1"}
    for (c, t), f in kit.items():
        r = ratio if (c, t) == ("ff", "-40") else 1.5
        rows.append({"cell": "cideq_msr_div2", "corner": c, "temp_C": t,
                     "fmax_GHz": f"{f * r:.6f}", "fmax50_GHz": f"{f * r:.6f}"})
    rep = sweep.read_report(report(tmp_path, rows))
    t = [x for x in sweep.targets(rep) if x[0].startswith("cideq_msr_div2")]
    assert len(t) == 1 and t[0][3] is met and t[0][4] == 8 and "(ff -40C)" in t[0][2]
    assert [u for u in sweep.unmet_rows(rep) if u[0].startswith("cideq_msr_div2")] == \
        ([] if met else [(t[0][0], ">= 1.3", t[0][2], "8")])


def test_table_lists_every_cell_and_corner(tmp_path):
    text = sweep.table(sweep.read_report(report(tmp_path, rows_for(6.5, 2.0, 0.5))))
    lines = text.splitlines()
    assert len(lines) == 2 + 2 * 3
    assert lines[2].startswith("| `cideq_tspc_div2` | tt |") and "sg13g2_dfrbp_1" in lines[-1]
