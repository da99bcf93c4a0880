"""Kit LVS.  The verdict comes from the deck's log and the .lvsdb, never from
run_lvs.py's exit code (it is 0 on a mismatch)."""
import re
from pathlib import Path

from .. import kit
from . import SignoffError, clean_run_dir, run_dir_for, run_kit_script

RUN_LVS = kit.LVS_DIR + "/run_lvs.py"
PASS = "Congratulations! Netlists match."
FAIL = "ERROR : Netlists don't match"


def _name(o):
    if o is None:
        return "-"
    n = o.expanded_name() if hasattr(o, "expanded_name") else o.name
    return n() if callable(n) else (n or "-")


def lvsdb_summary(path) -> str:
    """One line per circuit pair of the .lvsdb cross-reference: status, and the
    nets / devices / pins / subcircuits that do not match."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    lvs.read(str(path))
    xref = lvs.xref()
    lines = []
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        name = (a.name if a else "-") + "/" + (b.name if b else "-")
        bad = []
        for kind, it in (("net", xref.each_net_pair), ("device", xref.each_device_pair),
                         ("pin", xref.each_pin_pair), ("subcircuit", xref.each_subcircuit_pair)):
            for p in it(cp):
                st = p.status()
                x, y = p.first(), p.second()
                nx, ny = _name(x), _name(y)
                if st not in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning):
                    bad.append(f"{kind} {nx}/{ny}")
                elif kind == "pin" and (x is None or y is None or nx.upper() != ny.upper()):
                    # what flag_missing_ports rejects: a top pin without a
                    # labelled partner, or paired with a differently named one
                    bad.append(f"pin {nx}/{ny} " + ("(unpaired)" if x is None or y is None
                                                     else "(names differ)"))
        st = cp.status()
        stname = {db.NetlistCrossReference.Match: "match",
                  db.NetlistCrossReference.MatchWithWarning: "match(warn)",
                  db.NetlistCrossReference.NoMatch: "NOMATCH",
                  db.NetlistCrossReference.Mismatch: "MISMATCH",
                  db.NetlistCrossReference.Skipped: "SKIPPED"}.get(st, str(st))
        lines.append(f"{name}: {stname}" + (" [" + ", ".join(bad) + "]" if bad else ""))
    return "\n".join(lines)


def run_lvs(gds, cdl, topcell, run_dir=None):
    """Kit LVS (deep) of `topcell` in `gds` against the CDL `cdl`.

    Returns (ok, summary).  ok is True only when the deck's log says
    "Congratulations! Netlists match." and not the failure line.  Raises
    SignoffError when the run crashed or wrote no log/lvsdb.
    """
    gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
    for f in (gds, cdl):
        if not f.is_file():
            raise FileNotFoundError(f"no such file: {f}")
    script = kit.path(RUN_LVS)
    run_dir = clean_run_dir(Path(run_dir) if run_dir else run_dir_for("lvs", topcell)).resolve()
    args = [f"--layout={gds}", f"--netlist={cdl}", f"--topcell={topcell}",
            "--run_mode=deep", f"--run_dir={run_dir}"]
    proc = run_kit_script(script, args, run_dir, "run_lvs.out")
    base = gds.name.split(".")[0]           # run_lvs.py names its outputs so
    log, lvsdb = run_dir / f"{base}.log", run_dir / f"{base}.lvsdb"
    if not log.is_file():
        raise SignoffError(f"LVS of {topcell} wrote no log (exit {proc.returncode}); "
                           f"see {run_dir / 'run_lvs.out'}")
    text = log.read_text(errors="replace")
    passed, failed = PASS in text, FAIL in text
    if passed == failed or not lvsdb.is_file():
        raise SignoffError(f"LVS of {topcell} gave no verdict (exit {proc.returncode}); "
                           f"see {run_dir / 'run_lvs.out'}")
    summary = ("PASS" if passed else "FAIL") + f" {topcell} ({lvsdb})\n" + lvsdb_summary(lvsdb)
    ok = passed
    if ok and any(k in summary for k in ("MISMATCH", "NOMATCH", "(unpaired)", "(names differ)")):
        # a pass that the cross-reference contradicts is not a pass
        ok = False
        summary = "FAIL (log says match, lvsdb holds mismatches)\n" + summary
    return ok, summary


# ------------------------------------------------------------------ CDL helpers
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)(.*)$", re.I)


def read_subckt(cdl, name=None):
    """(name, pins, text) of subckt `name` (or the first one) in a CDL file,
    with '+' continuation lines joined."""
    lines = []
    for raw in Path(cdl).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    out, cur, pins = [], None, None
    for ln in lines:
        m = _SUBCKT.match(ln)
        if m and cur is None and (name is None or m.group(1) == name):
            cur = m.group(1)
            pins = [p for p in m.group(2).split() if "=" not in p]
        if cur is not None:
            out.append(ln)
            if re.match(r"^\s*\.ends\b", ln, re.I):
                return cur, pins, "\n".join(out) + "\n"
    raise ValueError(f"no subckt {name or ''} in {cdl}")


# ------------------------------------------------------------------ tap-wrapped LVS
SCH_SUFFIX = "__sch"
_DEVICE = re.compile(r"^\s*[MXRCDQLmxrcdql]\S*\s", re.M)


def has_devices(subckt_text) -> bool:
    """True when the subckt body holds a device or instance line."""
    return bool(_DEVICE.search("\n".join(subckt_text.splitlines()[1:])))


def _renamed(text, name):
    """The subckt text under `<name>__sch`, devices untouched."""
    body = text.rstrip().splitlines()
    m = _SUBCKT.match(body[0])
    body[0] = " ".join([".SUBCKT", name + SCH_SUFFIX, *m.group(2).split()])
    body[-1] = ".ENDS"
    return "\n".join(body)


def documented_pins(cell, cells_dir=None):
    """The pin order of a cideq cell as its views give it: its generator's PINS (the Verilog
    module's ports, then VDD VSS), or None for a cell without a generator (a test's stand-in)."""
    from ..draw import cell_modules
    from ..sim.extract import repo_root
    short = cell[len("cideq_"):] if cell.startswith("cideq_") else None
    folder = Path(cells_dir) if cells_dir else repo_root() / "cells"
    if not short or not (folder / short / f"{short}.py").is_file():
        return None
    mod = next((m for m in cell_modules(folder) if m.CELL == cell), None)
    return list(mod.PINS) if mod is not None else None


def tapwrap_cdl(cell, cell_cdl, tap_cell, out_cdl, tap_cdl=None, companions=(),
                pin_order=None) -> Path:
    """Write the schematic of `<cell>_tapwrap` (the layout of drc.tap_wrap).

    The wrapper has the pins of the cell (then the companions' other pins), in
    order, and instantiates the tap, the cell's own schematic subckt (from
    `cell_cdl`), the companions (`[(name, cdl), ...]`) and the tap again,
    every pin joined to the wrapper net of the same name.

    The instances and the wrapper list the pins in each cell's documented order (pin_order
    {name: [pins]}, default documented_pins: the generator's PINS, the order of its Verilog
    module and LEF), not in the order of the `.SUBCKT` line under test: a schematic whose
    `.SUBCKT` line lists its ports in another order then connects them to the wrong nets and
    LVS fails, as any netlist that instantiates the cell by position would (issue 21).  A
    cell without a documented order (a test's stand-in) keeps its own.  A schematic whose
    ports are not the documented pins is a ValueError.

    Each cell's subckt is written as `<cell>__sch` (its devices untouched).
    The rename is what makes deep LVS work: a tapless cell's extracted circuit
    has two more pins than its schematic (the substrate under its NMOS and its
    NWell, tied to VSS/VDD only through the taps in the wrapper), so a
    cell-level comparison can never match.  With no same-named partner, the
    kit deck's `align` flattens the cell on both sides into the wrapper and the
    devices are compared there with their bodies on the nets the taps give
    them.  The tap subckt comes from `tap_cdl` when given, else it is an empty
    `.SUBCKT <tap> VDD VSS`; a device-less circuit is dropped on both sides.
    """
    parts = [(cell, cell_cdl)] + list(companions)
    subs = []
    pins = []
    for name, cdl in parts:
        n, p, text = read_subckt(cdl, name)
        want = (pin_order or {}).get(name) or documented_pins(name)
        if want is not None:
            if sorted(want) != sorted(p):
                raise ValueError(f"{cdl}: ports {p} of {name} are not its pins {want}")
            p = list(want)
        subs.append((n, p, text))
        pins += [x for x in p if x not in pins]
    if tap_cdl:
        tname, tpins, ttext = read_subckt(tap_cdl, tap_cell)
    else:
        tname, tpins = tap_cell, ["VDD", "VSS"]
        ttext = f".SUBCKT {tap_cell} VDD VSS\n.ENDS\n"
    missing = [p for p in tpins if p not in subs[0][1]]
    if missing:
        raise ValueError(f"tap pins {missing} are not pins of {cell} ({subs[0][1]})")
    top = f"{cell}_tapwrap"
    out = [f"* {top}: tap | {' | '.join(n for n, _ in parts)} | tap, "
           "written by cideq.signoff.lvs.tapwrap_cdl", ttext.rstrip()]
    out += [_renamed(text, n) for n, _, text in subs]
    out.append(f".SUBCKT {top} {' '.join(pins)}")
    out.append(f"XTAPL {' '.join(tpins)} {tname}")
    for k, (n, p, _) in enumerate(subs):
        out.append(f"X{'CELL' if k == 0 else f'COMP{k}'} {' '.join(p)} {n}{SCH_SUFFIX}")
    out += [f"XTAPR {' '.join(tpins)} {tname}", ".ENDS", ""]
    out_cdl = Path(out_cdl)
    out_cdl.parent.mkdir(parents=True, exist_ok=True)
    out_cdl.write_text("\n".join(out))
    return out_cdl


def lvs_tapwrapped(lib_gds, cell, tap_cell, cell_cdl, run_dir=None, tap_cdl=None, companion=None):
    """LVS of one tapless cell: tap-wrap it (drc.tap_wrap), write the wrapper
    schematic (tapwrap_cdl) and run the kit LVS on `<cell>_tapwrap`, all in
    run_dir (default build/run/lvs/<cell>/).  Returns (ok, summary).

    A cell whose schematic has no devices (fill) is checked beside `companion`
    = (name, cdl) of a cell with devices: alone, KLayout would drop both empty
    netlists and fail on the ports; beside it, a supply short or a stray device
    in the fill still fails.  Without a companion such a cell is a ValueError.
    """
    from .drc import tap_wrap
    _, _, text = read_subckt(cell_cdl, cell)
    comps = []
    if not has_devices(text):
        if companion is None:
            raise ValueError(f"{cell} has no devices: give a companion cell for its LVS")
        comps = [tuple(companion)]
    run_dir = Path(run_dir) if run_dir else run_dir_for("lvs", cell)
    run_dir.mkdir(parents=True, exist_ok=True)
    gds = tap_wrap(lib_gds, cell, tap_cell, run_dir / f"{cell}_tapwrap.gds",
                   companions=[n for n, _ in comps])
    try:
        cdl = tapwrap_cdl(cell, cell_cdl, tap_cell, run_dir / f"{cell}_tapwrap.cdl", tap_cdl, comps)
    except ValueError as e:             # the schematic's ports are not the cell's pins
        return False, f"FAIL {cell}: {e}"
    return run_lvs(gds, cdl, f"{cell}_tapwrap", run_dir)
