"""cideq command line.  Every error is one line on stderr and a non-zero exit."""
import argparse
import os
import sys
from pathlib import Path

from . import kit


class UserError(Exception):
    pass


def _existing(p):
    path = Path(p)
    if not path.exists():
        raise UserError(f"no such file or folder: {p}")
    return path


def cmd_rules(a):
    from . import rules
    if a.action == "show":
        if not a.name:
            raise UserError("usage: cideq rules show NAME")
        try:
            print(rules.show(a.name))
        except rules.RuleError as e:
            raise UserError(e.args[0])
    elif a.action == "fill":
        print(rules.fill())
    elif a.action == "drift":
        d = rules.drift()
        for name, old, new in d:
            print(f"{name}: table {old} kit {new}")
        return 1 if d else 0


def cmd_draw(a):
    from . import draw
    if a.template != "tall":
        raise UserError(f"unknown template {a.template!r} (known: tall)")
    _existing(a.cells)
    for p in draw.draw_all(Path(a.cells), Path(a.out)):
        print(p)


CHECKS = ("tall", "dyn")


def cmd_check(a):
    """Exit 0 clean, 1 findings, 2 bad input or unwritable report (one line on stderr, also
    for any error inside the check; CIDEQ_DEBUG=1 shows its traceback instead)."""
    from .checks import base
    if a.kind not in CHECKS:
        raise UserError(f"unknown check {a.kind!r} (known: {', '.join(CHECKS)})")
    gds = Path(a.gds)
    try:
        if not gds.exists():
            raise base.BadInput(f"no such GDS: {gds}")
        report = Path(a.report) if a.report else base.default_report(gds, a.kind)
        base.check_report_path(report, [gds])      # before the check runs: refused early
        from .checks import dyn, tall
        n = {"tall": tall, "dyn": dyn}[a.kind].run(gds, a.cell, report, clk=a.clk)
    except base.BadInput as e:
        raise UserError(str(e))
    except kit.NoKit:
        raise
    except Exception as e:
        if os.environ.get("CIDEQ_DEBUG"):
            raise
        raise UserError(f"check {a.kind} failed on {gds}: {type(e).__name__}: {_first_line(e)}")
    return 1 if n else 0


def _first_line(e) -> str:
    text = e.args[0] if e.args and isinstance(e.args[0], str) else str(e)
    return (text.strip().splitlines() or ["(no message)"])[0]


def cmd_lef(a):
    from . import lef
    gds = _existing(a.gds)
    lib = _existing(a.liberty)
    print(lef.write_library_lef(gds, Path(a.out), lib, _existing(a.cells)))


def build_parser():
    p = argparse.ArgumentParser(prog="cideq", description=__doc__)
    sub = p.add_subparsers(dest="cmd", required=True)

    r = sub.add_parser("rules", help="the rule table")
    r.add_argument("action", choices=["show", "fill", "drift"])
    r.add_argument("name", nargs="?")
    r.set_defaults(func=cmd_rules)

    d = sub.add_parser("draw", help="draw every cell from the rule table")
    d.add_argument("--template", default="tall")
    d.add_argument("--out", default="build")
    d.add_argument("cells")
    d.set_defaults(func=cmd_draw)

    c = sub.add_parser("check", help="cideq's own layout checks")
    c.add_argument("kind")
    c.add_argument("gds")
    c.add_argument("--cell", help="check this cell only (default: every cell of the library)")
    c.add_argument("--report", help="report path, a .lyrdb that is not an input (default: X.KIND.lyrdb "
                   "beside X.gds); missing folders are created")
    c.add_argument("--clk", default="CK", help="clock net name (default CK)")
    c.set_defaults(func=cmd_check)
    f = sub.add_parser("lef", help="write the cell LEF from the built GDS")
    f.add_argument("gds", nargs="?", default="build/lib.gds")
    f.add_argument("--liberty", default="lib/cideq_tall_typ_1p20V_27C.lib")
    f.add_argument("--out", default="lef/cideq_tall.lef")
    f.add_argument("--cells", default="cells", help="the generators, whose PINS give the pin "
                   "directions of a cell the Liberty does not have yet (default cells/)")
    f.set_defaults(func=cmd_lef)
    return p


def main(argv=None):
    parser = build_parser()

    def one_line_error(message):
        sys.stderr.write(f"cideq: {message.splitlines()[-1]}\n")
        sys.exit(2)

    parser.error = one_line_error
    for action in parser._subparsers._group_actions:
        for sp in action.choices.values():
            sp.error = one_line_error
    a = parser.parse_args(argv)
    try:
        return a.func(a) or 0
    except (UserError, kit.NoKit) as e:
        sys.stderr.write(f"cideq: {' '.join(l.strip() for l in str(e).splitlines() if l.strip())}\n")
        return 2


if __name__ == "__main__":
    sys.exit(main())
