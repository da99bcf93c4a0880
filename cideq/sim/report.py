"""Divider figures as CSV rows: fmax at tt and ss, energy per input cycle at --efreq
(default 4 GHz) at tt, and whether it divides there.

  python -m cideq.sim.report --gds build/tspc_div2.gds --cell cideq_tspc_div2 \\
      --pins "CK=ck Q=q VDD=vdd VSS=vss"
  python -m cideq.sim.report --kit-reference      # kit sg13g2_dfrbp_1, schematic + extracted
"""
import argparse
import sys
import time
from pathlib import Path

from .. import kit
from . import bench
from .extract import magic_extract

# KIT_NOTES.md: kit sg13g2_dfrbp_1 as a divide-by-2 (Q_N->D), highest toggle rate, Hz
KIT_NOTES = {
    "schematic": {"tt": 3.28e9, "ss": 2.02e9},
    "extracted": {"tt": 3.00e9, "ss": 1.84e9},
}
DFRBP = "sg13g2_dfrbp_1"
DFRBP_PINS = "CLK=ck Q=q Q_N=qn D=qn RESET_B=vdd VDD=vdd VSS=vss"
HEADER = "cell,source,fmax_tt_GHz,fmax_ss_GHz,efreq_GHz,E_tt_fJ,divides_efreq_tt,seconds"


def kit_reference() -> dict:
    """The KIT_NOTES figures for the kit dfrbp_1 divider: {source: {corner: Hz}}."""
    return {k: dict(v) for k, v in KIT_NOTES.items()}


def figures(netlist, subckt, pins, label=None, workers=2, model=None, module=None,
            f_lo=bench.F_LO, f_hi=bench.F_HI, steps=bench.BISECT_STEPS,
            efreq=bench.E_FREQ) -> dict:
    """fmax tt, fmax ss (bisection) and energy per cycle at efreq (default 4 GHz) tt, the
    three run with `workers` in parallel.  A failed fmax (no division at f_lo) is None."""
    t0 = time.monotonic()
    kw = dict(model=model, module=module, label=label)
    calls = [(bench.fmax, (netlist, subckt, pins) + bench.CORNERS[c],
              dict(kw, f_lo=f_lo, f_hi=f_hi, steps=steps)) for c in ("tt", "ss")]
    calls.append((bench.energy_per_cycle, (netlist, subckt, pins) + bench.CORNERS["tt"],
                  dict(kw, freq=efreq)))
    tt, ss, e = bench.parallel(calls, workers)
    for r in (tt, ss, e):
        if isinstance(r, Exception) and not isinstance(r, bench.FmaxError):
            raise r
    return {"fmax_tt": None if isinstance(tt, Exception) else tt,
            "fmax_ss": None if isinstance(ss, Exception) else ss,
            "efreq": efreq, "energy": e[0], "divides": e[1], "seconds": time.monotonic() - t0}


def csv_row(cell, source, f) -> str:
    def g(x):
        return "" if x is None else f"{x / 1e9:.3f}"
    return (f"{cell},{source},{g(f['fmax_tt'])},{g(f['fmax_ss'])},{g(f['efreq'])},"
            f"{f['energy'] * 1e15:.2f},{int(f['divides'])},{f['seconds']:.1f}")


def kit_rows(workers=2, efreq=bench.E_FREQ) -> list:
    """Measure the kit dfrbp_1 divider: schematic netlist and Magic extraction."""
    sch = kit.path(kit.STDCELL_SPICE)
    pex = magic_extract(kit.path(kit.STDCELL_GDS), DFRBP)
    return [csv_row(DFRBP, "schematic", figures(sch, DFRBP, DFRBP_PINS, DFRBP + ".sch", workers,
                                                      efreq=efreq)),
            csv_row(DFRBP, "extracted", figures(pex, DFRBP, DFRBP_PINS, DFRBP + ".pex", workers,
                                                      efreq=efreq))]


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m cideq.sim.report", description=__doc__,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--gds", help="extract --cell from this GDS with Magic")
    p.add_argument("--netlist", help="simulate this SPICE netlist instead (no extraction)")
    p.add_argument("--cell", help="subckt / top cell name")
    p.add_argument("--pins", default="CK=ck Q=q VDD=vdd VSS=vss",
                   help='PORT=net list; nets ck q vdd vss or internal (default: "%(default)s")')
    p.add_argument("--model", help="Verilog model (default: cells/<cell>/<cell>.v, else "
                                   "the generic divide-by-2 reference)")
    p.add_argument("--workers", type=int, default=2)
    p.add_argument("--efreq", type=float, default=bench.E_FREQ,
                   help="clock frequency of the energy run, Hz (default %(default)g)")
    p.add_argument("--kit-reference", action="store_true",
                   help="measure the kit sg13g2_dfrbp_1 divider (schematic + extracted)")
    p.add_argument("--no-header", action="store_true")
    a = p.parse_args(argv)
    try:
        rows = []
        if a.kit_reference:
            rows += kit_rows(a.workers, a.efreq)
        if a.gds or a.netlist:
            if not a.cell:
                p.error("--cell is required with --gds/--netlist")
            net = Path(a.netlist) if a.netlist else magic_extract(a.gds, a.cell)
            model, module = (Path(a.model), Path(a.model).stem) if a.model \
                else bench.default_model(a.cell)
            f = figures(net, a.cell, a.pins, a.cell + (".sch" if a.netlist else ".pex"),
                        a.workers, model, module, efreq=a.efreq)
            rows.append(csv_row(a.cell, "netlist" if a.netlist else "extracted", f))
        if not rows:
            p.error("nothing to do: give --gds/--netlist and --cell, or --kit-reference")
    except (kit.NoKit, RuntimeError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    if not a.no_header:
        print(HEADER)
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
