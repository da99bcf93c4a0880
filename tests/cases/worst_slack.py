"""STA folders for the block's worst-slack summary (issue 23; shared/cases/c-worst-slack): one
corner, one check with two endpoints of unequal slack, in the order given.  Everything else is
damage_div16_spec.synthetic_sta's met folder, with pins.csv, the pulse-width and the removal
reports covering the second endpoint, so that the only thing that differs between the two
orders is which endpoint comes first."""
from pathlib import Path

import damage_div16_spec as base

PIN_NET = {"u_tspc1/CK": "ck0", "u_tspc2/CK": "ck1", "u_tspc1/Q": "q1", "u_msr4/Q": "q4",
           "u_msr3/RESET_B": "reset_b", "u_msr4/RESET_B": "reset_b", "q1": "q1", "q4": "q4",
           "reset_b": "reset_b"}
DRIVER = {"q1": "u_tspc1/Q", "q4": "u_msr4/Q"}     # a net check's endpoint: the net, read at its driver


def _row(pin, a, b, s):
    return f"{pin:<38}{a:>8.4f}{b:>10.4f}{s:>10.4f} ({'MET' if s >= 0 else 'VIOLATED'})\n"


HEAD = "Pin                                      Limit      Slew     Slack\n" + "-" * 66 + "\n"
END_HEAD = ("\n                                      Required    Actual\n"
            "Endpoint                                 Delay     Delay     Slack\n" + "-" * 66 + "\n")


def two_endpoints(out, check, first, second, corner="tt"):
    """The folder for `check` (min_period, recovery or max_slew) with endpoints (name, slack)
    `first` then `second`; returns its path."""
    pins = [first[0], second[0]]
    if check == "recovery":
        text = "min_delay/hold group asynchronous\n" + END_HEAD + "".join(
            _row(f"{p} (cideq_msr_div2)", 0.2, 0.25, 0.05) for p in pins)
        text += "\nmax_delay/setup group asynchronous\n" + END_HEAD + "".join(
            _row(f"{p} (cideq_msr_div2)", 0.6, 0.6 - s, s) for p, s in (first, second))
        d = base.synthetic_sta(out, corners=(corner,), endpoints=text, async_pins=tuple(pins))
    else:
        d = base.synthetic_sta(out, corners=(corner,), async_pins=("u_msr3/RESET_B", "u_msr4/RESET_B"))
    c = Path(d) / corner
    (c / "pins.csv").write_text("pin,net\n" + "".join(f"{p},{n}\n" for p, n in PIN_NET.items()))
    ck = ["u_tspc1/CK", "u_tspc2/CK"]
    (c / "check_min_pulse_width.rpt").write_text(HEAD + "".join(
        _row(f"{p} ({e})", w, 0.12, 0.12 - w) for p in ck for e, w in (("high", 0.059), ("low", 0.037))))
    if check == "min_period":
        (c / "check_min_period.rpt").write_text(HEAD + "".join(
            _row(p, 0.25, 0.25 - s, s) for p, s in (first, second)))
    else:
        (c / "check_min_period.rpt").write_text(HEAD + "".join(_row(p, 0.25, 0.2, 0.05) for p in ck))
    if check == "max_slew":
        (c / "check_max_slew.rpt").write_text("max slew\n" + HEAD + "".join(
            _row(DRIVER[n], 0.075, 0.075 - s, s) for n, s in (first, second)))
    return d
