"""python -m cideq.signoff [xor|drc|lvs|all] [--gds build/lib.gds] [--cdl cdl] [--tap cideq_tap]
[--cell NAME ...] [--tap-every UM] [--jobs 2]

Prints one line per check and exits 1 unless everything passes (2 on a crashed run).
"""
import argparse
import sys

from .. import kit
from . import REPO, SignoffError
from .library import format_report, signoff


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m cideq.signoff")
    p.add_argument("step", nargs="?", default="all", choices=["xor", "drc", "lvs", "all"])
    p.add_argument("--gds", default=str(REPO / "build" / "lib.gds"))
    p.add_argument("--cdl", default=str(REPO / "cdl"))
    p.add_argument("--tap", default="cideq_tap")
    p.add_argument("--cell", action="append")
    p.add_argument("--tap-every", type=float, default=None,
                   help="longest stretch without a tap, µm (default: 2 × tall.tap_distance)")
    p.add_argument("--jobs", type=int, default=2)
    a = p.parse_args(argv)
    steps = ("xor", "drc", "lvs") if a.step == "all" else (a.step,)
    try:
        res = signoff(a.gds, a.cdl, a.tap, a.cell, steps, a.tap_every, a.jobs)
    except kit.NoKit as e:
        print(e, file=sys.stderr)
        return 2
    except (SignoffError, FileNotFoundError, ValueError) as e:
        print(f"signoff error: {e}", file=sys.stderr)
        return 2
    print(format_report(res))
    return 0 if res["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
