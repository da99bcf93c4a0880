"""The clock limits (and RESET_B's recovery, removal and pulse width) of the committed
Liberty files, as OpenSTA enforces them.

For every divider (and the inverter's output load) at ss and at ff: 1 % past a
limit fails and 1 % inside passes —
  period       CK min_period (OpenSTA reads it from the Liberty),
  pulse width  high and low: min_pulse_width through set_min_pulse_width, put on
               the CK pin at its slew by the Tcl of check.mpw_tcl (OpenSTA 3.1
               ignores a cell's own min_pulse_width without a setup arc),
  clock slew   CK max_transition,
  output load  Q (Y) max_capacitance.
Each case is one OpenSTA run of a one-cell netlist; only the check under test is
reported (report_check_types -verbose; its -violators left out a 0.2 fF excess)."""
import subprocess

import pytest

from cideq.liberty import char, check, write

CORNERS = ("ss", "ff")
DIVIDERS = sorted(n for n, c in char.CELLS.items() if c.kind == "div2")
PAST, INSIDE = 1.01, 0.99          # factors on a lower limit are inverted below
CALM = dict(slew=0.02, load=0.001)  # well inside every limit

_V = {"div2": "module probe (clk, q);\n  input clk;\n  output q;\n"
              "  {cell} u (.CK(clk), .Q(q));\nendmodule\n",
      "comb": "module probe (clk, q);\n  input clk;\n  output q;\n"
              "  {cell} u (.A(clk), .Y(q));\nendmodule\n"}
FLAG = {"period": "-min_period", "pulse": "-min_pulse_width", "slew": "-max_slew",
        "load": "-max_capacitance"}


def _lib(corner):
    path = char.CORNERS[corner].path
    assert path.exists(), f"missing {path}: python -m cideq.liberty.char --corner {corner}"
    return path


def _pin(lib, cell, pin):
    return write.read(lib).one("cell", cell).one("pin", pin)


def violated(tmp_path, lib, cell, kind, period, waveform=None, slew=CALM["slew"],
             load=CALM["load"], sdc="") -> bool:
    """True when OpenSTA reports a violation of `kind` for the probe."""
    d = tmp_path / f"run{len(list(tmp_path.iterdir()))}"
    d.mkdir()
    (d / "probe.v").write_text(_V[char.CELLS[cell].kind].format(cell=cell))
    wf = f" -waveform {{{waveform[0]:.6f} {waveform[1]:.6f}}}" if waveform else ""
    (d / "run.tcl").write_text(
        f"read_liberty {lib}\nread_verilog {d / 'probe.v'}\nlink_design probe\n"
        f"create_clock -name clk -period {period:.6f}{wf} [get_ports clk]\n"
        f"set_input_transition {slew:.6f} [get_ports clk]\n"
        "set_propagated_clock [all_clocks]\n"     # ideal clocks have no slew or load checks
        f"set_load {load:.6f} [get_ports q]\n{sdc}"
        f"report_check_types {FLAG[kind]} -verbose -digits 6\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(d / "run.tcl")],
                       capture_output=True, text=True)
    log = r.stdout + r.stderr
    assert r.returncode == 0 and "Error" not in log and "Slack" in log.title(), log
    return "VIOLATED" in log


@pytest.fixture(scope="module", autouse=True)
def _sta(kit_root):
    from shutil import which
    if not which("sta"):
        pytest.fail("nokit: no OpenSTA (sta) on PATH", pytrace=False)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", DIVIDERS)
def test_min_period(tmp_path, corner, cell):
    lib = _lib(corner)
    p = float(_pin(lib, cell, "CK").get("min_period"))
    assert violated(tmp_path, lib, cell, "period", p * INSIDE)      # 1 % shorter: fails
    assert not violated(tmp_path, lib, cell, "period", p * PAST)    # 1 % longer: passes


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", DIVIDERS)
@pytest.mark.parametrize("phase", ["high", "low"])
def test_min_pulse_width(tmp_path, corner, cell, phase):
    lib = _lib(corner)
    slew = CALM["slew"]
    high, low = check.min_pulse_width(lib, cell, slew)
    w = high if phase == "high" else low
    (tmp_path / "mpw.tcl").write_text(check.mpw_tcl([lib]))
    sdc = f"source {tmp_path / 'mpw.tcl'}\nputs \"mpw on [cideq_apply_mpw] pin(s)\"\n"
    period = 10 * float(_pin(lib, cell, "CK").get("min_period"))    # the period is no limit
    for f, bad in ((INSIDE, True), (PAST, False)):
        wf = (0.0, w * f) if phase == "high" else (0.0, period - w * f)
        assert violated(tmp_path, lib, cell, "pulse", period, wf, sdc=sdc) is bad, (phase, f, w)


@pytest.mark.parametrize("order", ["rise slow", "fall slow"])
@pytest.mark.parametrize("cell", [c for c in DIVIDERS if not char.CELLS[c].reset])
def test_min_pulse_width_is_taken_at_the_larger_clock_slew(tmp_path, cell, order):
    """cideq_apply_mpw puts the width of the LARGER of the clock pin's rise and fall slews
    (OpenSTA's slew_max: a slower edge needs a wider pulse) on the pin, whichever edge is the
    slower: at ss, one edge at the calm slew and the other at half the CK max_transition, the
    high pulse 1 % narrower than the width at the slower slew fails, 1 % wider passes (the
    width at the faster slew lies more than 2 % below it, so the smaller slew would pass)."""
    lib = _lib("ss")
    (tmp_path / "mpw.tcl").write_text(check.mpw_tcl([lib]))
    assert f"cideq_mpw({cell})" in (tmp_path / "mpw.tcl").read_text()
    fast = CALM["slew"]
    slow = 0.5 * float(_pin(lib, cell, "CK").get("max_transition"))
    w = check.min_pulse_width(lib, cell, slow)[0]
    assert check.min_pulse_width(lib, cell, fast)[0] < w / 1.02, (cell, fast, slow)
    rise, fall = (slow, fast) if order == "rise slow" else (fast, slow)
    sdc = (f"set_input_transition -rise {rise:.6f} [get_ports clk]\n"
           f"set_input_transition -fall {fall:.6f} [get_ports clk]\n"
           f"source {tmp_path / 'mpw.tcl'}\nputs \"mpw on [cideq_apply_mpw] pin(s)\"\n")
    period = 10 * float(_pin(lib, cell, "CK").get("min_period")) + 4 * slow
    for f, bad in ((INSIDE, True), (PAST, False)):
        assert violated(tmp_path, lib, cell, "pulse", period, (0.0, w * f), sdc=sdc) is bad, (order, f, w)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", DIVIDERS)
def test_ck_max_transition(tmp_path, corner, cell):
    lib = _lib(corner)
    s = float(_pin(lib, cell, "CK").get("max_transition"))
    period = 10 * float(_pin(lib, cell, "CK").get("min_period")) + 4 * s
    assert violated(tmp_path, lib, cell, "slew", period, slew=s * PAST)
    assert not violated(tmp_path, lib, cell, "slew", period, slew=s * INSIDE)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", DIVIDERS + ["cideq_inv_1"])
def test_output_max_capacitance(tmp_path, corner, cell):
    lib = _lib(corner)
    out = "Q" if char.CELLS[cell].kind == "div2" else "Y"
    c = float(_pin(lib, cell, out).get("max_capacitance"))
    assert violated(tmp_path, lib, cell, "load", 5.0, load=c * PAST)
    assert not violated(tmp_path, lib, cell, "load", 5.0, load=c * INSIDE)


@pytest.mark.parametrize("corner", CORNERS)
def test_limits_are_measured_not_the_table_edges(corner):
    """Every limit comes from its measurement (docs/liberty.md), not the table's ends."""
    lib = write.read(_lib(corner))
    assert "output_slew_limit=" in lib.get("comment"), lib.get("comment")
    cn = char.CORNERS[corner]
    for cell in DIVIDERS:
        ck = lib.one("cell", cell).one("pin", "CK")
        want = char.min_period(char.CELLS[cell], cn)
        assert abs(float(ck.get("min_period")) - want) < 1e-9, (cell, ck.get("min_period"), want)
        assert float(ck.get("max_transition")) not in char.CK_SLEWS


def test_docs_quote_the_committed_limits():
    """docs/liberty.md's table of limits is `python -m cideq.liberty.check limits-table` of
    the committed files."""
    doc = (char.REPO / "docs" / "liberty.md").read_text()
    want = check.limits_table([char.CORNERS[c].path for c in ("tt", "ss", "ff")])
    assert want in doc, "regenerate the table in docs/liberty.md:\n" + want


# ------------------------------------------------- RESET_B of a resettable divider ---
# recovery / removal: RESET_B's release arrives (set_input_delay against the clock) just
# after / just before its limit; OpenSTA times it as an asynchronous path (recovery check
# against the next CK edge, removal check against the same edge).  RESET_B's low pulse:
# OpenSTA checks a pulse width only on a pin a clock reaches, so RESET_B is driven by a
# clock whose low phase is the pulse (the check, with the cell's recovery arcs present, is
# the Liberty's own).  Both slews at the tables' first index (the table value exactly);
# just past is 1 % or 1 ps beyond the limit, just inside as far within.

RESET_CELLS = sorted(n for n, c in char.CELLS.items() if c.reset)
_V_RESET = ("module probe (clk, rb, q);\n  input clk;\n  input rb;\n  output q;\n"
            "  {cell} u (.CK(clk), .RESET_B(rb), .Q(q));\nendmodule\n")


def _sta(tmp_path, lib, cell, tcl) -> str:
    d = tmp_path / f"run{len(list(tmp_path.iterdir()))}"
    d.mkdir()
    (d / "probe.v").write_text(_V_RESET.format(cell=cell))
    (d / "run.tcl").write_text(f"read_liberty {lib}\nread_verilog {d / 'probe.v'}\n"
                               f"link_design probe\n{tcl}")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(d / "run.tcl")],
                       capture_output=True, text=True)
    log = r.stdout + r.stderr
    assert r.returncode == 0 and "Error" not in log and "Warning" not in log, log
    return log


def _first(lib, cell, ttype, name) -> tuple[float, float, float]:
    """(value, RESET_B slew, CK slew or None) at the first point of RESET_B's table."""
    arc = (f"CK->RESET_B:{ttype}:{name}" if ttype != "min_pulse_width"
           else f"RESET_B->RESET_B:{ttype}:{name}")
    i1, i2, rows = write.table(check.arc_table(write.read(lib), cell, arc))
    return rows[0][0], i1[0], (i2[0] if i2 else None)


def _step(v: float) -> float:
    return max(0.01 * abs(v), 0.001)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", RESET_CELLS)
@pytest.mark.parametrize("check_type", ["recovery", "removal"])
def test_reset_recovery_removal(tmp_path, corner, cell, check_type):
    lib = _lib(corner)
    v, rs, cs = _first(lib, cell, f"{check_type}_rising", "rise_constraint")
    period = 10 * float(_pin(lib, cell, "CK").get("min_period"))
    # recovery: the release must come v before the next edge (period); removal: v after
    # this edge (0)
    limit = period - v if check_type == "recovery" else v
    late = check_type == "recovery"                 # which side of the limit violates
    for delay, bad in ((limit + _step(v), late), (limit - _step(v), not late)):
        log = _sta(tmp_path, lib, cell,
                   f"create_clock -name clk -period {period:.6f} [get_ports clk]\n"
                   f"set_input_transition {cs:.6f} [get_ports clk]\n"
                   f"set_input_transition {rs:.6f} [get_ports rb]\n"
                   "set_propagated_clock [all_clocks]\n"
                   f"set_input_delay {delay:.6f} -clock clk [get_ports rb]\n"
                   f"report_checks -from [get_ports rb] -path_delay "
                   f"{'max' if check_type == 'recovery' else 'min'} -digits 6\n")
        assert f"{check_type} check against rising-edge clock clk" in log, log
        assert f"library {check_type} time" in log, log
        assert ("VIOLATED" in log) is bad, (check_type, delay, v, log)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", RESET_CELLS)
def test_reset_min_pulse_width(tmp_path, corner, cell):
    lib = _lib(corner)
    w, rs, _ = _first(lib, cell, "min_pulse_width", "fall_constraint")
    for width, bad in ((w * INSIDE, True), (w * PAST, False)):
        log = _sta(tmp_path, lib, cell,
                   "create_clock -name clk -period 20 [get_ports clk]\n"
                   f"create_clock -name rst -period 10 -waveform {{0 {10 - width:.6f}}} "
                   "[get_ports rb]\n"
                   f"set_input_transition 0.0186 [get_ports clk]\n"
                   f"set_input_transition {rs:.6f} [get_ports rb]\n"
                   "set_propagated_clock [all_clocks]\n"
                   "report_check_types -min_pulse_width -verbose -digits 6\n")
        block = log[log.index("Pin: u/RESET_B"):] if "Pin: u/RESET_B" in log else ""
        assert "required pulse width (low)" in block, log
        block = block.split("Pin:")[1] if block.count("Pin:") > 1 else block
        assert ("VIOLATED" in block) is bad, (width, w, log)


def test_docs_quote_the_committed_reset_entries():
    """docs/liberty.md's table of reset entries is `python -m cideq.liberty.check
    reset-table` of the committed files."""
    doc = (char.REPO / "docs" / "liberty.md").read_text()
    want = check.reset_table([char.CORNERS[c].path for c in ("tt", "ss", "ff")])
    assert want.count("\n") > 2 and want in doc, "regenerate the table in docs/liberty.md:\n" + want
