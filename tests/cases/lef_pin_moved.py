"""Write a damaged copy of a cell LEF: one signal pin moved by one Metal1 track.

usage: python tests/cases/lef_pin_moved.py IN.lef OUT.lef [MACRO PIN]

Without MACRO PIN the first signal pin (not VDD/VSS) of the first macro that
has one is moved.  Every RECT of that pin moves up by LEF.Metal1.pitch
(0.42 um, one horizontal track).  Prints "MACRO PIN" of the moved pin.
`lef_pin_check` must report it.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from cideq.rules import Rules  # noqa: E402


def damage(src, dst, macro=None, pin=None):
    dy = Rules()("LEF.Metal1.pitch")
    lines = Path(src).read_text().splitlines(keepends=True)
    cur_macro = cur_pin = None
    target = (macro, pin) if macro else None
    out = []
    for line in lines:
        w = line.replace(";", " ").split()
        if w and w[0] == "MACRO":
            cur_macro = w[1]
        elif w and w[0] == "PIN":
            cur_pin = w[1]
            if target is None and cur_pin not in ("VDD", "VSS"):
                target = (cur_macro, cur_pin)
        elif w and w[0] == "END" and len(w) == 2 and w[1] == cur_pin:
            cur_pin = None
        elif w and w[0] == "RECT" and target == (cur_macro, cur_pin):
            x1, y1, x2, y2 = (float(v) for v in w[1:5])
            indent = line[: len(line) - len(line.lstrip())]
            line = f"{indent}RECT {x1:.3f} {y1 + dy:.3f} {x2:.3f} {y2 + dy:.3f} ;\n"
        out.append(line)
    if target is None:
        raise SystemExit("no signal pin to move")
    Path(dst).write_text("".join(out))
    return target


if __name__ == "__main__":
    if len(sys.argv) not in (3, 5):
        raise SystemExit(__doc__)
    m, p = damage(*sys.argv[1:])
    print(m, p)
