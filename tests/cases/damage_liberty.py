"""Damaged copies of a committed Liberty file, made by script, for cideq.liberty.xsim.

`make(src, out_dir, name)` reads `src`, applies the damage `name` and writes the copy
under `out_dir` with the same file name (so the copy names the same corner); it
returns (path, must, may): the (cell, pin, entry) comparisons the copy must fail and
those it may fail as a consequence (the library's output_slew_limit is derived from
min_period and min_pulse_width: damaging either moves the limit the file states
against the one its tables give).  Nothing else may fail.

`ss_as_ff(slow, out_dir)` copies the slow file under the fast file's name.

Damages (DAMAGES): a value halved or doubled for every entry type; rise and fall
swapped (cell_rise <-> cell_fall tables); a flipped timing_sense (inv_1:
negative_unate -> positive_unate; the divider: non_unate -> positive_unate; a buffer:
positive_unate -> negative_unate).  The buffers: each entry type halved or doubled,
rise and fall swapped (cideq_buf_16: its transitions, see there); the ties: the
output's function swapped ("1" <-> "0"), the cell_leakage_power doubled / halved.
cideq_msr_div2: its clear arc's tables halved /
doubled, its sense flipped and its type made a preset; recovery and removal each halved
and doubled, swapped with each other, recovery's edge swapped (recovery_falling); RESET_B's
pulse width halved and doubled, its capacitances, a reset state's leakage; the CK->Q arc's
rise and fall swapped.

`edge_case(src, out_dir, line, old, target, tag)` moves one table (or pin attribute: a
capacitance, min_period, max_transition) so that its value at the point of one comparison
`line` of the committed file becomes `target`: the cases just past and just inside a
tolerance or a bound (tests/test_liberty_xsim.py).
"""
from __future__ import annotations

import shutil
from pathlib import Path

from cideq.liberty import write

INV, DIV, DIV2 = "cideq_inv_1", "cideq_tspc_div2", "cideq_tspc_div2_2"
BUF1, BUF4, BUF16, MSR = "cideq_buf_1", "cideq_buf_4", "cideq_buf_16", "cideq_msr_div2"
RB, CLEAR = "RESET_B", "RESET_B->Q"
TIEHI, TIELO = "cideq_tiehi", "cideq_tielo"
LIMIT = {("library", "-", "output_slew_limit")}


def _cell(lib, cell):
    return lib.one("cell", cell)


def _pin(lib, cell, pin):
    return _cell(lib, cell).one("pin", pin)


def _scale_values(g: write.Group, factor: float):
    g.attrs = [(n, write.Complex([write.num_list([x * factor for x in write.numbers(a)])
                                  for a in v.args]) if n == "values" else v)
               for n, v in g.attrs]


def _scale_attr(g: write.Group, name: str, factor: float):
    for k, (n, v) in enumerate(g.attrs):
        if n == name:
            g.attrs[k] = (n, write.Simple(write.fmt(float(v.value) * factor)))
            return
    raise KeyError(f"{g.type}({','.join(g.args)}) has no {name}")


def _set_attr(g: write.Group, name: str, value: str):
    for k, (n, v) in enumerate(g.attrs):
        if n == name:
            g.attrs[k] = (n, write.Simple(value))
            return
    raise KeyError(f"{g.type}({','.join(g.args)}) has no {name}")


def _timing(lib, cell, pin, related=None, ttype=None) -> write.Group:
    for g in _pin(lib, cell, pin).find("timing"):
        if related and (g.get("related_pin") or "").strip('"') != related:
            continue
        if ttype and g.get("timing_type") != ttype:
            continue
        return g
    raise KeyError(f"{cell}/{pin}: no timing group")


def _power(lib, cell, pin) -> write.Group:
    return _pin(lib, cell, pin).find("internal_power")[0]


def table(cell, pin, name, factor, related=None, ttype=None, power=False):
    def f(lib):
        g = _power(lib, cell, pin) if power else _timing(lib, cell, pin, related, ttype)
        _scale_values(g.one(name), factor)
    return f


def attr(cell, pin, name, factor):
    def f(lib):
        _scale_attr(_pin(lib, cell, pin) if pin else _cell(lib, cell), name, factor)
    return f


def leak(cell, when, factor):
    def f(lib):
        for g in _cell(lib, cell).find("leakage_power"):
            if (g.get("when") or "").strip('"') == when:
                _scale_attr(g, "value", factor)
                return
        raise KeyError(f"{cell}: no leakage_power when {when}")
    return f


def swap(cell, pin, a, b):
    def f(lib):
        g = _timing(lib, cell, pin)
        ta, tb = g.one(a), g.one(b)
        ta.attrs, tb.attrs = tb.attrs, ta.attrs
    return f


def sense(cell, pin, value, related=None):
    def f(lib):
        _set_attr(_timing(lib, cell, pin, related), "timing_sense", value)
    return f


def ttype(cell, pin, old, new):
    """A timing group's timing_type renamed."""
    def f(lib):
        _set_attr(_timing(lib, cell, pin, ttype=old), "timing_type", new)
    return f


def swap_types(cell, pin, a, b):
    """Two timing groups' timing_type exchanged (their tables stay)."""
    def f(lib):
        ga, gb = _timing(lib, cell, pin, ttype=a), _timing(lib, cell, pin, ttype=b)
        _set_attr(ga, "timing_type", b)
        _set_attr(gb, "timing_type", a)
    return f


def function(cell, pin, value):
    def f(lib):
        _set_attr(_pin(lib, cell, pin), "function", f'"{value}"')
    return f


# name -> (edit, must fail, may fail)
DAMAGES = {
    "inv_cell_rise_halved": (table(INV, "Y", "cell_rise", 0.5), {(INV, "Y", "cell_rise")},
                             set()),
    "inv_cell_fall_doubled": (table(INV, "Y", "cell_fall", 2.0), {(INV, "Y", "cell_fall")},
                              set()),
    "div_rise_transition_doubled": (table(DIV, "Q", "rise_transition", 2.0),
                                    {(DIV, "Q", "rise_transition")}, set()),
    "div2_fall_transition_halved": (table(DIV2, "Q", "fall_transition", 0.5),
                                    {(DIV2, "Q", "fall_transition")}, set()),
    "inv_rise_fall_swapped": (swap(INV, "Y", "cell_rise", "cell_fall"),
                              {(INV, "Y", "cell_rise"), (INV, "Y", "cell_fall")}, set()),
    "div_rise_fall_swapped": (swap(DIV, "Q", "cell_rise", "cell_fall"),
                              {(DIV, "Q", "cell_rise"), (DIV, "Q", "cell_fall")}, set()),
    "inv_sense_flipped": (sense(INV, "Y", "positive_unate"), {(INV, "Y", "timing_sense")},
                          set()),
    "div_sense_flipped": (sense(DIV, "Q", "positive_unate"), {(DIV, "Q", "timing_sense")},
                          set()),
    "inv_capacitance_doubled": (attr(INV, "A", "capacitance", 2.0),
                                {(INV, "A", "capacitance")}, set()),
    "div_ck_rise_capacitance_halved": (attr(DIV, "CK", "rise_capacitance", 0.5),
                                       {(DIV, "CK", "rise_capacitance")}, set()),
    "inv_leakage_halved": (leak(INV, "A&!Y", 0.5), {(INV, "-", "leakage_power")}, set()),
    "div2_leakage_doubled": (leak(DIV2, "!CK&!Q", 2.0), {(DIV2, "-", "leakage_power")},
                             set()),
    "div_cell_leakage_doubled": (attr(DIV, None, "cell_leakage_power", 2.0),
                                 {(DIV, "-", "cell_leakage_power")}, set()),
    "inv_fall_power_halved": (table(INV, "Y", "fall_power", 0.5, power=True),
                              {(INV, "Y", "fall_power")}, set()),
    "div_rise_power_doubled": (table(DIV, "Q", "rise_power", 2.0, power=True),
                               {(DIV, "Q", "rise_power")}, set()),
    "div2_ck_fall_power_halved": (table(DIV2, "CK", "fall_power", 0.5, power=True),
                                  {(DIV2, "CK", "fall_power")}, set()),
    "div_min_period_halved": (attr(DIV, "CK", "min_period", 0.5),
                              {(DIV, "CK", "min_period")}, LIMIT),
    "div2_min_period_doubled": (attr(DIV2, "CK", "min_period", 2.0),
                                {(DIV2, "CK", "min_period")}, LIMIT),
    "div_mpw_rise_halved": (table(DIV, "CK", "rise_constraint", 0.5, ttype="min_pulse_width"),
                            {(DIV, "CK", "rise_constraint")}, LIMIT),
    "div2_mpw_fall_doubled": (table(DIV2, "CK", "fall_constraint", 2.0,
                                    ttype="min_pulse_width"),
                              {(DIV2, "CK", "fall_constraint")}, LIMIT),
    "div_max_transition_halved": (attr(DIV, "CK", "max_transition", 0.5),
                                  {(DIV, "CK", "max_transition")}, set()),
    "div2_max_transition_doubled": (attr(DIV2, "CK", "max_transition", 2.0),
                                    {(DIV2, "CK", "max_transition")}, set()),
    "div_max_capacitance_halved": (attr(DIV, "Q", "max_capacitance", 0.5),
                                   {(DIV, "Q", "max_capacitance")}, set()),
    "inv_max_capacitance_doubled": (attr(INV, "Y", "max_capacitance", 2.0),
                                    {(INV, "Y", "max_capacitance")}, set()),
    # buffers
    "buf1_cell_rise_halved": (table(BUF1, "Y", "cell_rise", 0.5), {(BUF1, "Y", "cell_rise")},
                              set()),
    "buf4_cell_fall_halved": (table(BUF4, "Y", "cell_fall", 0.5), {(BUF4, "Y", "cell_fall")},
                              set()),
    "buf1_fall_transition_doubled": (table(BUF1, "Y", "fall_transition", 2.0),
                                     {(BUF1, "Y", "fall_transition")}, set()),
    "buf4_rise_transition_halved": (table(BUF4, "Y", "rise_transition", 0.5),
                                    {(BUF4, "Y", "rise_transition")}, set()),
    "buf1_rise_fall_swapped": (swap(BUF1, "Y", "cell_rise", "cell_fall"),
                               {(BUF1, "Y", "cell_rise"), (BUF1, "Y", "cell_fall")}, set()),
    "buf4_rise_fall_swapped": (swap(BUF4, "Y", "cell_rise", "cell_fall"),
                               {(BUF4, "Y", "cell_rise"), (BUF4, "Y", "cell_fall")}, set()),
    "buf1_sense_flipped": (sense(BUF1, "Y", "negative_unate"), {(BUF1, "Y", "timing_sense")},
                           set()),
    "buf4_sense_flipped": (sense(BUF4, "Y", "negative_unate"), {(BUF4, "Y", "timing_sense")},
                           set()),
    "buf4_rise_power_doubled": (table(BUF4, "Y", "rise_power", 2.0, power=True),
                                {(BUF4, "Y", "rise_power")}, set()),
    "buf1_fall_capacitance_halved": (attr(BUF1, "A", "fall_capacitance", 0.5),
                                     {(BUF1, "A", "fall_capacitance")}, set()),
    "buf4_leakage_doubled": (leak(BUF4, "A&Y", 2.0), {(BUF4, "-", "leakage_power")}, set()),
    "buf1_cell_leakage_halved": (attr(BUF1, None, "cell_leakage_power", 0.5),
                                 {(BUF1, "-", "cell_leakage_power")}, set()),
    "buf4_max_capacitance_halved": (attr(BUF4, "Y", "max_capacitance", 0.5),
                                    {(BUF4, "Y", "max_capacitance")}, set()),
    # ties
    "tiehi_function_swapped": (function(TIEHI, "HI", "0"), {(TIEHI, "HI", "function")}, set()),
    "tielo_function_swapped": (function(TIELO, "LO", "1"), {(TIELO, "LO", "function")}, set()),
    "tiehi_cell_leakage_doubled": (attr(TIEHI, None, "cell_leakage_power", 2.0),
                                   {(TIEHI, "-", "cell_leakage_power")}, set()),
    "tielo_cell_leakage_halved": (attr(TIELO, None, "cell_leakage_power", 0.5),
                                  {(TIELO, "-", "cell_leakage_power")}, set()),
    # cideq_buf_16
    "buf16_cell_rise_halved": (table(BUF16, "Y", "cell_rise", 0.5),
                               {(BUF16, "Y", "cell_rise")}, set()),
    "buf16_fall_transition_doubled": (table(BUF16, "Y", "fall_transition", 2.0),
                                      {(BUF16, "Y", "fall_transition")}, set()),
    # its cell_rise and cell_fall lie within 5 % of each other at the fast point (tt 0.186 /
    # 0.172 ns, each looked up at its own edge's slew): a swap of them is within the
    # tolerance; its transitions differ by 25 %
    "buf16_transitions_swapped": (swap(BUF16, "Y", "rise_transition", "fall_transition"),
                                  {(BUF16, "Y", "rise_transition"),
                                   (BUF16, "Y", "fall_transition")}, set()),
    "buf16_sense_flipped": (sense(BUF16, "Y", "negative_unate"),
                            {(BUF16, "Y", "timing_sense")}, set()),
    "buf16_fall_power_halved": (table(BUF16, "Y", "fall_power", 0.5, power=True),
                                {(BUF16, "Y", "fall_power")}, set()),
    "buf16_capacitance_doubled": (attr(BUF16, "A", "capacitance", 2.0),
                                  {(BUF16, "A", "capacitance")}, set()),
    "buf16_leakage_halved": (leak(BUF16, "!A&!Y", 0.5), {(BUF16, "-", "leakage_power")},
                             set()),
    "buf16_max_capacitance_doubled": (attr(BUF16, "Y", "max_capacitance", 2.0),
                                      {(BUF16, "Y", "max_capacitance")}, set()),
    # cideq_msr_div2: the CK->Q arc and the reset entries
    "msr_rise_fall_swapped": (swap(MSR, "Q", "cell_rise", "cell_fall"),
                              {(MSR, "Q", "cell_rise"), (MSR, "Q", "cell_fall")}, set()),
    "msr_clear_cell_fall_halved": (table(MSR, "Q", "cell_fall", 0.5, related=RB),
                                   {(MSR, CLEAR, "cell_fall")}, set()),
    "msr_clear_cell_fall_doubled": (table(MSR, "Q", "cell_fall", 2.0, related=RB),
                                    {(MSR, CLEAR, "cell_fall")}, set()),
    "msr_clear_fall_transition_halved": (table(MSR, "Q", "fall_transition", 0.5, related=RB),
                                         {(MSR, CLEAR, "fall_transition")}, set()),
    "msr_clear_sense_flipped": (sense(MSR, "Q", "negative_unate", related=RB),
                                {(MSR, CLEAR, "timing_sense")}, set()),
    "msr_clear_as_preset": (ttype(MSR, "Q", "clear", "preset"),
                            {(MSR, CLEAR, "timing_type")}, set()),
    "msr_recovery_halved": (table(MSR, RB, "rise_constraint", 0.5, ttype="recovery_rising"),
                            {(MSR, RB, "recovery_rising")}, set()),
    "msr_recovery_doubled": (table(MSR, RB, "rise_constraint", 2.0, ttype="recovery_rising"),
                             {(MSR, RB, "recovery_rising")}, set()),
    "msr_removal_halved": (table(MSR, RB, "rise_constraint", 0.5, ttype="removal_rising"),
                           {(MSR, RB, "removal_rising")}, set()),
    "msr_removal_doubled": (table(MSR, RB, "rise_constraint", 2.0, ttype="removal_rising"),
                            {(MSR, RB, "removal_rising")}, set()),
    "msr_recovery_removal_swapped": (swap_types(MSR, RB, "recovery_rising", "removal_rising"),
                                     {(MSR, RB, "recovery_rising"), (MSR, RB, "removal_rising")},
                                     set()),
    "msr_recovery_edge_swapped": (ttype(MSR, RB, "recovery_rising", "recovery_falling"),
                                  {(MSR, RB, "recovery_type"), (MSR, RB, "recovery_rising")},
                                  set()),
    "msr_reset_mpw_halved": (table(MSR, RB, "fall_constraint", 0.5, ttype="min_pulse_width"),
                             {(MSR, RB, "fall_constraint")}, set()),
    "msr_reset_mpw_doubled": (table(MSR, RB, "fall_constraint", 2.0, ttype="min_pulse_width"),
                              {(MSR, RB, "fall_constraint")}, set()),
    "msr_reset_capacitance_doubled": (attr(MSR, RB, "capacitance", 2.0),
                                      {(MSR, RB, "capacitance")}, set()),
    "msr_reset_rise_capacitance_halved": (attr(MSR, RB, "rise_capacitance", 0.5),
                                          {(MSR, RB, "rise_capacitance")}, set()),
    "msr_reset_leakage_halved": (leak(MSR, "CK&!RESET_B&!Q", 0.5),
                                 {(MSR, "-", "leakage_power")}, set()),
}


# --------------------------------------------------------- tolerance edges ---
# A comparison line names (cell, pin, entry, point); edge_case moves the Liberty entry it
# compared so that the file's value at that point becomes a chosen target: additively for a
# constraint table (a lookup is linear in the values, so the value moves by the shift),
# by a factor for a delay or transition table, a capacitance, min_period and max_transition.

def _entry_of(lib, cell, pin, entry):
    """(group, attribute or table name, additive) that a comparison line's entry names."""
    if pin == CLEAR:
        return _timing(lib, cell, "Q", related=RB).one(entry), None, False
    if entry in ("recovery_rising", "removal_rising"):
        return _timing(lib, cell, pin, ttype=entry).one("rise_constraint"), None, True
    if entry in ("rise_constraint", "fall_constraint"):     # a pin's min_pulse_width
        return _timing(lib, cell, pin, ttype="min_pulse_width").one(entry), None, True
    if entry in ("capacitance", "rise_capacitance", "fall_capacitance", "min_period",
                 "max_transition"):
        return _pin(lib, cell, pin), entry, False
    raise KeyError(f"no edge case for {cell} {pin} {entry}")


def edge_case(src, out_dir, line, old: float, target: float, tag: str) -> Path:
    """A copy of `src` whose entry of comparison `line` (xsim.Line of the committed file)
    reads `target` at that line's point, where it reads `old` now."""
    lib = write.read(src)
    g, name, additive = _entry_of(lib, line.cell, line.pin, line.entry)
    if name is not None:
        _scale_attr(g, name, target / old)
    elif additive:
        g.attrs = [(n, write.Complex([write.num_list([x + target - old for x in write.numbers(a)])
                                      for a in v.args]) if n == "values" else v)
                   for n, v in g.attrs]
    else:
        _scale_values(g, target / old)
    out = Path(out_dir) / tag / Path(src).name
    write.write_file(lib, out, header=f"/* edge case ({tag}) of {Path(src).name} */\n")
    return out


def make(src, out_dir, name) -> tuple[Path, set, set]:
    edit, must, may = DAMAGES[name]
    lib = write.read(src)
    edit(lib)
    out = Path(out_dir) / name / Path(src).name
    write.write_file(lib, out, header=f"/* damaged copy ({name}) of {Path(src).name} */\n")
    return out, must, may


def ss_as_ff(slow, out_dir) -> Path:
    out = Path(out_dir) / "ss_as_ff" / "cideq_tall_fast_1p32V_m40C.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(slow, out)
    return out
