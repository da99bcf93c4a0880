"""Damaged copies of the divider report (reports/temp_sweep.csv), made by script.

Each function reads a report, changes one figure of one row and writes the copy to
`out`; it returns (out, line, column): the CSV line (header = line 1) and the column it
changed, which is what cideq.sim.xcheck must flag -- and nothing else.

* fmax_doubled          fmax_GHz x 2
* doubled               any numeric figure x 2 (the ff rows: tests/test_xcheck.py)
* tcq_from_falling_edge tcq_rise_ps + half the 1 GHz period (delay taken from the CK
                        falling edge instead of the rising one)
* fmin_as_fmax          fmin_MHz converted to GHz, written into fmax_GHz
* driver_changed        clock_driver with one more copy in the last stage
* near_tolerance        a figure moved by (1 + side * k * TOL) with k = PAST (just past
                        the tolerance: must fail) or INSIDE (just inside: must pass)

INSIDE and PAST are fractions of the tolerance.  The damaged value is taken from the
reported one, while xcheck compares with its own measurement, so the margins must cover
the measured disagreement between the two benches (see AGREEMENT in cideq.sim.xcheck).
"""
import csv
from pathlib import Path

from cideq.sim import xcheck

INSIDE = 0.5
PAST = 1.5
HALF_PERIOD_1GHZ_PS = 500.0

# figure kind -> (column, TOL key)
KINDS = {
    "fmax": ("fmax_GHz", "fmax"),
    "fmax50": ("fmax50_GHz", "fmax50"),
    "fmin": ("fmin_MHz", "fmin"),
    "tcq_rise": ("tcq_rise_ps", "tcq"),
    "tcq_fall": ("tcq_fall_ps", "tcq"),
    "E_dut": ("E_dut_fJ", "E"),
    "E_clk": ("E_clk_fJ", "E"),
    "ck_cap": ("ck_cap_fF", "ck_cap"),
}


def read(report):
    """(columns, rows) of a report or of any CSV with a header."""
    with open(report, newline="") as f:
        rd = csv.DictReader(f)
        return rd.fieldnames, list(rd)


def write(out, cols, rows):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=cols, lineterminator="\n")
        w.writeheader()
        w.writerows(rows)
    return out


def find_row(report, cell, corner, temp):
    """Index (0-based, data rows) of the row for cell/corner/temp."""
    _, rows = read(report)
    for i, r in enumerate(rows):
        if r["cell"] == cell and r["corner"] == corner and float(r["temp_C"]) == float(temp):
            return i
    raise KeyError(f"no row {cell} {corner} {temp} in {report}")


def _num(x):
    return f"{x:.6g}"


def _change(report, out, where, column, fn):
    cols, rows = read(report)
    i = find_row(report, *where)
    rows[i][column] = fn(rows[i])
    return write(out, cols, rows), i + 2, column


def fmax_doubled(report, out, where):
    return _change(report, out, where, "fmax_GHz", lambda r: _num(2 * float(r["fmax_GHz"])))


def doubled(report, out, where, column):
    """Any numeric figure of the row x 2."""
    return _change(report, out, where, column, lambda r: _num(2 * float(r[column])))


def tcq_from_falling_edge(report, out, where):
    return _change(report, out, where, "tcq_rise_ps",
                   lambda r: _num(float(r["tcq_rise_ps"]) + HALF_PERIOD_1GHZ_PS))


def fmin_as_fmax(report, out, where):
    return _change(report, out, where, "fmax_GHz", lambda r: _num(float(r["fmin_MHz"]) / 1e3))


def driver_changed(report, out, where):
    def more(r):
        st = [int(m) for m in r["clock_driver"].split("-")]
        st[-1] += 1
        return "-".join(map(str, st))
    return _change(report, out, where, "clock_driver", more)


def near_tolerance(report, out, where, kind, side, inside):
    """kind: a key of KINDS; side: +1 or -1; inside: True (k = INSIDE) or False (PAST)."""
    column, key = KINDS[kind]
    k = (INSIDE if inside else PAST) * xcheck.TOL[key]
    return _change(report, out, where, column,
                   lambda r: _num(float(r[column]) * (1 + side * k)))
