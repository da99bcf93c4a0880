"""cideq_buf_1, cideq_buf_4, cideq_buf_16, cideq_tiehi, cideq_tielo: function of the
Magic-extracted cells in ngspice (pre_layout=0, wells and substrate tied as the row's taps tie
them), the output slew of buf_4 and buf_16 into the block's heaviest load, and their place in
the sign-off.

Buffer bench: a 20 ps-edge source drives one extracted cideq_inv_1, which drives A (so A has a
real edge); Y drives LOAD (four extracted cideq_inv_1 inputs, "fo4") or a 70 fF capacitor.
Tie bench: VDD ramps from 0 in 1 ns (start-up), the output drives four extracted cideq_inv_1
inputs; the level is read at the end of the transient and from the operating point, and must
be the rail of the level the cell's Verilog model drives (a tie has no logic: this DC test is
its comparison with the model, so a model that drives the other level, x or z fails).
One ngspice process per run, one thread, one folder per run under build/run/test/buf_tie/.
Without the kit these tests fail with `nokit`.
"""
from pathlib import Path

import pytest

from cideq import kit
from cideq.sim import divbench
from cideq.sim.extract import magic_extract

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "run" / "test" / "buf_tie"
BUFS = ("cideq_buf_1", "cideq_buf_4", "cideq_buf_16")
# the tie cells: every cell of cells/ with one output and no input, {cell: output pin}; the
# level is the one its Verilog model drives
TIES = {m.CELL: outs[0] for m in divbench._cell_modules()
        for outs in [[p for p, d in getattr(m, "PINS", {}).items() if d == "output"]]
        if len(outs) == 1 and "input" not in m.PINS.values()}
NEW = BUFS + tuple(TIES)
INV = "cideq_inv_1"
CORNERS = {"tt": ("mos_tt", 1.20, 27.0), "ss": ("mos_ss", 1.08, 125.0)}
EDGE = 20e-12                   # source edges
PERIOD = 2e-9                   # buffer runs: 500 MHz, 4 cycles
CYCLES = 4
STEP = 1e-12
BLOCK_LOAD = 70e-15             # the block's heaviest output load (div16 spec, clk_div16)
SLEW_TARGET = 75e-12            # spec max_transition, 20-80 %
# buf_4's 20-80 % output slew into 70 fF at ss 1.08 V 125 °C does not meet SLEW_TARGET:
# tests/unmet.csv holds the row; the test checks the figure stays what is stated there.
BUF4_SS_SLEW = 133.7e-12        # the worse (rising) edge, measured on the extracted cell
KIT_BUF4 = "sg13g2_buf_4"       # the kit's x4 buffer in the same bench (output X), for the row
KIT_BUF4_SS_SLEW = 126.6e-12
FULL = 0.02                     # full swing: within 2 % of VDD of the rail before each edge
TIE_TOL = 1e-3                  # V: a tie output within 1 mV of its rail
TIE_END = 20e-9                 # the tie bench's transient


# ------------------------------------------------------------------ netlists and runs
@pytest.fixture(scope="module")
def spice(lib_gds):
    """{cell: extracted .spice} of the new cells and the bench's inverter."""
    out = {}
    for cell in NEW + (INV,):
        short = cell.removeprefix("cideq_")
        out[cell] = magic_extract(lib_gds.parent / f"{short}.gds", cell, run_dir=RUN / "pex" / cell)
    return out


def _run(folder: Path, text: str, vectors) -> dict:
    return divbench.run_deck(folder, text)


def _loads(spice, net, load):
    if load == "fo4":
        return [divbench._inst(f"ld{i}", spice[INV], INV, {"A": net, "Y": f"ld{i}", "VDD": "vdd",
                                                            "VSS": "vss"}) for i in range(4)]
    return [f"Cload {net} 0 {load:.6e}"]


def _head(spice, cells, corner):
    models, vdd, temp = CORNERS[corner]
    inc = [f".include {spice[c]}" for c in dict.fromkeys(cells)]
    return [f"* cideq buffer/tie bench, {corner}", f".lib {kit.path(kit.MOS_LIB)} {models}", *inc,
            f".temp {temp:g}", ".option method=gear reltol=1e-4"], vdd


def buffer_run(spice, cell, corner, load, out="Y"):
    """One transient of `cell` (A driven by an extracted inv_1, its output pin `out` on the
    bench's net y) into `load` ("fo4" or farads)."""
    lines, vdd = _head(spice, (INV, cell), corner)
    T = PERIOD
    lines += [f"Vdd vdd 0 {vdd:g}",
              f"Vsrc src 0 PULSE(0 {vdd:g} {T / 2:.6e} {EDGE:.6e} {EDGE:.6e} {T / 2 - EDGE:.6e} {T:.6e})",
              divbench._inst("drv", spice[INV], INV, {"A": "src", "Y": "a", "VDD": "vdd", "VSS": "vss"}),
              divbench._inst("dut", spice[cell], cell, {"A": "a", out: "y", "VDD": "vdd", "VSS": "vss"}),
              *_loads(spice, "y", load),
              f".tran {STEP:.6e} {(CYCLES + 0.5) * T:.6e}",
              ".control", "run", "set filetype=ascii", "write out.raw v(src) v(a) v(y)", ".endc",
              ".end", ""]
    tag = "fo4" if load == "fo4" else f"{load * 1e15:g}fF"
    data = _run(RUN / cell / f"{corner}_{tag}", "\n".join(lines), ("v(src)", "v(a)", "v(y)"))
    data["_vdd"] = vdd
    return data


def edges(data):
    """[(direction, delay A->Y at 50 %, Y 20-80 % slew)] for every A edge after the first cycle."""
    t, a, y, vdd = data["time"], data["v(a)"], data["v(y)"], data["_vdd"]
    out = []
    for ta, d in divbench.crossings(t, a, vdd / 2):
        if ta < PERIOD:
            continue
        rising = d > 0
        ty = [x for x, _ in divbench.crossings(t, y, vdd / 2, rising) if x > ta]
        lo = [x for x, _ in divbench.crossings(t, y, 0.2 * vdd, rising) if x > ta]
        hi = [x for x, _ in divbench.crossings(t, y, 0.8 * vdd, rising) if x > ta]
        if not (ty and lo and hi):
            out.append(("rise" if rising else "fall", None, None))
            continue
        out.append(("rise" if rising else "fall", ty[0] - ta, abs(hi[0] - lo[0])))
    return out


def worst(data):
    """{"rise"/"fall": (delay, slew)}, the larger of each over the measured edges."""
    out = {}
    for d, dl, sl in edges(data):
        assert dl is not None, f"Y missed an A edge ({d})"
        a, b = out.get(d, (0.0, 0.0))
        out[d] = (max(a, dl), max(b, sl))
    return out


def follows(data):
    """'' when Y equals A (non-inverting, full swing) just before every source edge after the
    first; else the first reason it does not."""
    t, a, y, vdd = data["time"], data["v(a)"], data["v(y)"], data["_vdd"]
    for k in range(2, 2 * CYCLES + 1):
        ts = k * PERIOD / 2 - 2 * EDGE
        va, vy = divbench.interp(t, a, ts), divbench.interp(t, y, ts)
        want = vdd if va > vdd / 2 else 0.0
        if abs(vy - want) > FULL * vdd:
            return f"t={ts * 1e9:.3f} ns: A={va:.3f} V, Y={vy:.3f} V (want {want:g} V)"
    na = len(divbench.crossings(t, a, vdd / 2))
    ny = len(divbench.crossings(t, y, vdd / 2))
    return "" if na == ny else f"{na} A edges, {ny} Y edges"


def model_agrees(data, vfile, module, run_dir):
    """'' when Y, just before every source edge after the first, is within FULL of the rail the
    cell's Verilog model gives for the A the run had (A's own edges played to the model);
    else the first disagreement.  The comparison reads the model, so an inverting model of a
    buffer, or a non-inverting one of an inverter, differs (issue 20)."""
    from cideq.sim import model as vmodel
    t, a, y, vdd = data["time"], data["v(a)"], data["v(y)"], data["_vdd"]
    samples = [k * PERIOD / 2 - 2 * EDGE for k in range(2, 2 * CYCLES + 1)]
    events = [(x, "A", int(d > 0)) for x, d in divbench.crossings(t, a, vdd / 2)]
    want = vmodel.sampled(vfile, module, {"A": int(divbench.interp(t, a, 0.0) > vdd / 2)}, events,
                          samples, run_dir, q="Y")[0]
    for ts, w in zip(samples, want):
        vy = divbench.interp(t, y, ts)
        if w not in (0, 1):
            return f"t={ts * 1e9:.3f} ns: the model gives x/z"
        if abs(vy - w * vdd) > FULL * vdd:
            return f"t={ts * 1e9:.3f} ns: Y={vy:.3f} V, the model {w}"
    return ""


def committed_model(cell):
    short = cell.removeprefix("cideq_")
    return ROOT / "cells" / short / f"{short}.v"


COMB = (INV,) + BUFS
COMB_LOAD = {INV: "fo4", "cideq_buf_1": "fo4", "cideq_buf_4": BLOCK_LOAD, "cideq_buf_16": BLOCK_LOAD}


def tie_run(spice, cell, corner):
    """Start-up transient (VDD 0 -> VDD in 1 ns, 20 ns) and operating point of a tie cell."""
    pin = TIES[cell]
    lines, vdd = _head(spice, (INV, cell), corner)
    lines += [f"Vdd vdd 0 PWL(0 0 1n {vdd:g})",
              divbench._inst("dut", spice[cell], cell, {pin: "out", "VDD": "vdd", "VSS": "vss"}),
              *_loads(spice, "out", "fo4"),
              f".tran 5p {TIE_END:.6e}",
              ".control", "run", "set filetype=ascii", "write out.raw v(vdd) v(out)",
              f"alter Vdd dc = {vdd:g}", "op", "print v(out)", ".endc", ".end", ""]
    data = _run(RUN / cell / corner, "\n".join(lines), ("v(vdd)", "v(out)"))
    op = [ln for ln in data["_log"].splitlines() if ln.strip().lower().startswith("v(out)")]
    assert op, "no operating point printed"
    return vdd, data["v(out)"][-1], float(op[-1].split("=")[1])


# ------------------------------------------------------------------ buffers
@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("cell", COMB)
def test_comb_cell_equals_its_verilog_model(spice, cell, corner):
    """Sign-off of the inverter and the buffers: the extracted cell in ngspice against its own
    Verilog model (cells/<name>/<name>.v) at tt 27 °C and ss 125 °C."""
    data = buffer_run(spice, cell, corner, COMB_LOAD[cell])
    why = model_agrees(data, committed_model(cell), cell, RUN / cell / f"{corner}_model")
    assert not why, f"{cell} {corner}: {why}"


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("cell", BUFS)
def test_buffer_follows_input(spice, cell, corner):
    load = COMB_LOAD[cell]
    data = buffer_run(spice, cell, corner, load)
    why = follows(data)
    assert not why, f"{cell} {corner}: {why}"
    w = worst(data)
    print(f"{cell} {corner} load {load}: " + ", ".join(
        f"Y {d} delay {w[d][0] * 1e12:.1f} ps slew(20-80) {w[d][1] * 1e12:.1f} ps" for d in sorted(w)))


def test_buf4_slew_into_block_load_at_ss(spice):
    """buf_4 into the block's 70 fF at ss 1.08 V 125 °C: 20-80 % slew of the worse Y edge.
    The target (75 ps) is asserted when met; it is not (tests/unmet.csv, issue 8), so the
    figure must stay the one stated there (BUF4_SS_SLEW, within 2 %)."""
    w = worst(buffer_run(spice, "cideq_buf_4", "ss", BLOCK_LOAD))
    slew = max(v[1] for v in w.values())
    print(f"cideq_buf_4 ss 1.08 V 125 C, 70 fF: 20-80 % slew rise {w['rise'][1] * 1e12:.1f} ps, "
          f"fall {w['fall'][1] * 1e12:.1f} ps (target {SLEW_TARGET * 1e12:g} ps)")
    if slew <= SLEW_TARGET:
        return
    assert abs(slew / BUF4_SS_SLEW - 1) <= 0.02, \
        f"buf_4 ss slew {slew * 1e12:.1f} ps, stated {BUF4_SS_SLEW * 1e12:.1f} ps (tests/unmet.csv)"


def test_kit_buf4_misses_the_block_load_slew_too(spice):
    """The row's reference: the kit's sg13g2_buf_4 (Magic-extracted from the kit GDS) in the
    same bench misses the 75 ps as well (the figure stated in tests/unmet.csv, within 2 %)."""
    spice = dict(spice, **{KIT_BUF4: magic_extract(kit.path(kit.STDCELL_GDS), KIT_BUF4,
                                                    run_dir=RUN / "pex" / KIT_BUF4)})
    w = worst(buffer_run(spice, KIT_BUF4, "ss", BLOCK_LOAD, out="X"))
    slew = max(v[1] for v in w.values())
    assert slew > SLEW_TARGET and abs(slew / KIT_BUF4_SS_SLEW - 1) <= 0.02, \
        f"kit buf_4 ss slew {slew * 1e12:.1f} ps, stated {KIT_BUF4_SS_SLEW * 1e12:.1f} ps (tests/unmet.csv)"


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_buf16_slew_into_block_load(spice, corner):
    """buf_16, the block's output driver, into the block's 70 fF: the worse Y edge's 20-80 %
    slew within the spec's max_transition (75 ps), at tt 1.2 V 27 °C and ss 1.08 V 125 °C."""
    w = worst(buffer_run(spice, "cideq_buf_16", corner, BLOCK_LOAD))
    slew = max(v[1] for v in w.values())
    print(f"cideq_buf_16 {corner}, 70 fF: 20-80 % slew rise {w['rise'][1] * 1e12:.1f} ps, "
          f"fall {w['fall'][1] * 1e12:.1f} ps; delay rise {w['rise'][0] * 1e12:.1f} ps, "
          f"fall {w['fall'][0] * 1e12:.1f} ps (target {SLEW_TARGET * 1e12:g} ps)")
    assert slew <= SLEW_TARGET, f"buf_16 {corner} slew {slew * 1e12:.1f} ps > {SLEW_TARGET * 1e12:g} ps"


def test_buffer_delays_tt(spice):
    """The figures the report quotes, at tt 1.2 V 27 °C: buf_1 into FO4, buf_4 into 70 fF and
    FO4.  Every edge is caught and a stronger buffer is faster into the same load."""
    got = {}
    for cell, load in (("cideq_buf_1", "fo4"), ("cideq_buf_4", "fo4"), ("cideq_buf_4", BLOCK_LOAD),
                       ("cideq_buf_16", BLOCK_LOAD)):
        w = worst(buffer_run(spice, cell, "tt", load))
        got[cell, load] = w
        print(f"{cell} tt load {load}: delay rise {w['rise'][0] * 1e12:.1f} / fall "
              f"{w['fall'][0] * 1e12:.1f} ps, slew rise {w['rise'][1] * 1e12:.1f} / fall "
              f"{w['fall'][1] * 1e12:.1f} ps")
    for d in ("rise", "fall"):
        assert got["cideq_buf_4", "fo4"][d][1] < got["cideq_buf_1", "fo4"][d][1]
        assert got["cideq_buf_16", BLOCK_LOAD][d][1] < got["cideq_buf_4", BLOCK_LOAD][d][1]


def tie_agrees(run, vfile, module, run_dir):
    """'' when the tie's output (tie_run's (vdd, level after start-up, operating point)) is
    within TIE_TOL of the rail of the level the Verilog model `vfile` drives on the cell's
    output pin (the model run with no inputs, sampled at the start and the end of the
    transient); else the first disagreement."""
    from cideq.sim import model as vmodel
    vdd, end, op = run
    levels = vmodel.sampled(vfile, module, {}, [], [1e-9, TIE_END], run_dir, q=TIES[module])[0]
    if any(w not in (0, 1) for w in levels):
        return f"the model gives x/z on {TIES[module]}: {levels}"
    if len(set(levels)) != 1:
        return f"the model's {TIES[module]} is not constant: {levels}"
    want = levels[0] * vdd
    for what, v in (("after start-up", end), ("operating point", op)):
        if abs(v - want) > TIE_TOL:
            return f"{TIES[module]} {what} {v:.6f} V, the model {levels[0]} ({want:g} V)"
    return ""


# ------------------------------------------------------------------ ties
@pytest.mark.parametrize("where", ["after start-up", "operating point"])
@pytest.mark.parametrize("cell", sorted(TIES))
def test_tie_gate_at_its_limit(tmp_path, cell, where):
    """tie_agrees on synthetic levels: the output TIE_TOL plus one tenth of it away from its
    model's rail fails, a tenth inside passes, after start-up and at the operating point, for
    both ties (each toward the other rail, the only side a tie can leave its rail on)."""
    from cideq.sim import model as vmodel
    vdd = 1.2
    level = vmodel.sampled(committed_model(cell), cell, {}, [], [1e-9], tmp_path / "level", q=TIES[cell])[0][0]
    rail, off = (vdd, -1) if level == 1 else (0.0, 1)
    for k, bad in ((1.1, True), (0.9, False)):
        v = rail + off * k * TIE_TOL
        run = (vdd, v, rail) if where == "after start-up" else (vdd, rail, v)
        why = tie_agrees(run, committed_model(cell), cell, tmp_path / f"{k}")
        assert bool(why) is bad, (cell, where, k, why)


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("cell", sorted(TIES))
def test_tie_equals_its_verilog_model(spice, cell, corner):
    """Sign-off of the tie cells: the extracted cell's DC level (after start-up and at the
    operating point) is the rail of the level its Verilog model drives (cells/<name>/<name>.v)."""
    run = tie_run(spice, cell, corner)
    print(f"{cell} {corner}: after start-up {run[1]:.6f} V, operating point {run[2]:.6f} V")
    why = tie_agrees(run, committed_model(cell), cell, RUN / cell / f"{corner}_model")
    assert not why, f"{cell} {corner}: {why}"


# ------------------------------------------------------------------ sign-off membership
def test_every_cell_with_an_output_is_compared_with_its_model():
    """Every cell of cells/ with an output pin is compared, extracted, with its own Verilog
    model: the dividers in the divider bench (tests/test_bench_report.py), the cell the bench
    leaves pending in its own test (tests/test_cell_tspc_div23.py), the inverter and buffers and
    the ties here.  A cell with none of these fails."""
    from test_cell_tspc_div23 import CELL as DIV23
    compared = {*divbench.library_duts(), *divbench.PENDING, *COMB, *TIES}
    assert set(divbench.PENDING) == {DIV23}
    assert set(TIES) == {"cideq_tiehi", "cideq_tielo"}
    for m in divbench._cell_modules():
        if "output" in getattr(m, "PINS", {}).values():
            assert m.CELL in compared, f"{m.CELL}: no test compares the extracted cell with its model"


def test_new_cells_are_in_the_signoff(lib_gds):
    """The library sign-off (tests/test_signoff_lib.py: XOR, tap-wrapped DRC and the array, LVS)
    and tests/test_check_tall.py take their cells from build/lib.gds: the new cells are there,
    each with its schematic, Verilog model and generator."""
    from cideq.signoff import library
    cells = library.library_cells(lib_gds, "cideq_tap")
    for cell in NEW:
        short = cell.removeprefix("cideq_")
        assert cell in cells, f"{cell} not in {lib_gds}"
        for f in (ROOT / "cdl" / f"{cell}.cdl", ROOT / "cells" / short / f"{short}.v",
                  ROOT / "cells" / short / f"{short}.py"):
            assert f.is_file(), f"no {f}"
