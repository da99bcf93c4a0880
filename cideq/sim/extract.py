"""Magic extraction of one cell to an ngspice-ready subcircuit."""
import re
import subprocess
from pathlib import Path

from .. import kit

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class ExtractError(RuntimeError):
    pass


def repo_root() -> Path:
    return Path(__file__).resolve().parents[2]


def default_run_dir(cell: str) -> Path:
    return repo_root() / "build" / "run" / "pex" / cell


_SCRIPT = """\
gds read {gds}
load {cell}
select top cell
extract path {run}
extract do all
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -p {run} -o {out}
quit -noprompt
"""


def magic_extract(gds, cell: str, run_dir=None, tie_wells="VDD", tie_substrate="VSS") -> Path:
    """Extract `cell` from `gds` with coupling and area caps (cthresh 0).

    Returns the .spice path (run_dir/<cell>.spice, default build/run/pex/<cell>/)
    with `pre_layout=0` on every sg13_lv_nmos/pmos device.  tie_wells: a port name;
    a PMOS body net that is not a port and touches no drain/source/gate (an NWell
    without an ntap, tapped in a row by the tap cells) is renamed to it.  tie_substrate:
    likewise for an NMOS body net (the substrate of a cell without a ptap, which the
    row's taps tie to VSS; left floating it is a node held by capacitors alone).
    None: leave it.
    """
    rc = kit.path(kit.MAGICRC)
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ExtractError(f"no such GDS: {gds}")
    run = Path(run_dir) if run_dir else default_run_dir(cell)
    run = run.resolve()
    run.mkdir(parents=True, exist_ok=True)
    out = run / f"{cell}.spice"
    if out.exists():
        out.unlink()
    script = run / "extract.tcl"
    script.write_text(_SCRIPT.format(gds=gds, cell=cell, run=run, out=out))
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                       cwd=run, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (run / "magic.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not out.is_file():
        raise ExtractError(f"magic failed on {cell} (see {run / 'magic.log'})")
    text = out.read_text()
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\b", text, re.M | re.I):
        raise ExtractError(f"no .subckt {cell} in {out}: is {cell} in {gds}?")
    n = add_pre_layout(out)
    if n == 0:
        raise ExtractError(f"no transistors extracted for {cell} (see {run / 'magic.log'})")
    if tie_wells:
        tie_floating_wells(out, cell, tie_wells)
    if tie_substrate:
        tie_floating_wells(out, cell, tie_substrate, model="sg13_lv_nmos",
                           what="substrate", tie="ptap")
    return out


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def subckt_elements(spice, cell) -> list:
    """[(element name, [nets], model)] of the X/M lines of `.subckt cell` (continuations
    joined; parameters dropped; model = the last net-like token)."""
    out, inside = [], False
    for line in logical_lines(Path(spice).read_text()):
        t = line.split()
        if not t:
            continue
        if t[0].lower() == ".subckt":
            inside = len(t) > 1 and t[1].lower() == cell.lower()
        elif t[0].lower() == ".ends":
            inside = False
        elif inside and t[0][:1].upper() in "XM":
            nets = [x for x in t[1:] if "=" not in x]
            out.append((t[0], nets[:-1], nets[-1] if nets else ""))
    return out


def body_tie_problems(spice, cell, ties=(("sg13_lv_nmos", "VSS"), ("sg13_lv_pmos", "VDD"))) -> list:
    """One line per MOS device of `cell` whose body is not on its supply (NMOS: VSS,
    PMOS: VDD), as the row's taps tie them; [] when every body is tied."""
    want = {m.lower(): net for m, net in ties}
    out = []
    for name, nets, m in subckt_elements(spice, cell):
        if m.lower() in want and len(nets) >= 4 and nets[3] != want[m.lower()]:
            out.append(f"{cell}: {name} ({m}) body on {nets[3]}, not {want[m.lower()]}")
    return out


def floating_wells(spice, cell, model="sg13_lv_pmos") -> list:
    """Body nets of `model` devices of `cell` that are not ports and no device's drain,
    gate or source (PMOS: an NWell without an ntap; NMOS: a substrate without a ptap)."""
    ports = {p.lower() for p in subckt_ports(spice, cell)}
    bodies, used = set(), set()
    for _, nets, m in subckt_elements(spice, cell):
        if m.lower() in MOS_MODELS and len(nets) >= 4:
            if m.lower() == model:
                bodies.add(nets[3])
            used.update(nets[:3])
        else:
            used.update(nets)
    return sorted(b for b in bodies if b.lower() not in ports and b not in used)


def tie_floating_wells(spice, cell, port="VDD", model="sg13_lv_pmos", what="PMOS well",
                       tie="ntap") -> list:
    """Rename every floating body net of `model` devices of `cell` (default: the PMOS
    wells) to `port`; return the renamed nets."""
    spice = Path(spice)
    wells = floating_wells(spice, cell, model)
    if not wells:
        return []
    text = spice.read_text()
    for w in wells:
        text = re.sub(rf"(?<!\S){re.escape(w)}(?!\S)", port, text)
    # a coupling cap between the body and the port is now a self-loop: drop it
    lines = [l for l in text.splitlines()
             if not (l[:1].upper() == "C" and len(l.split()) >= 3 and l.split()[1] == l.split()[2])]
    lines.insert(1, f"* cideq: floating {what} net(s) {' '.join(wells)} tied to {port} "
                    f"(no {tie} in the cell; the row's tap cells tie it)")
    spice.write_text("\n".join(lines) + "\n")
    return wells


def add_pre_layout(spice) -> int:
    """Append pre_layout=0 to every sg13_lv_nmos/pmos instance; return the count."""
    spice = Path(spice)
    lines = spice.read_text().splitlines()
    n = 0
    for i, line in enumerate(lines):
        toks = line.split()
        if (toks and toks[0][:1].upper() == "X" and any(t.lower() in MOS_MODELS for t in toks)):
            if not any(t.lower().startswith("pre_layout=") for t in toks):
                lines[i] = line.rstrip() + " pre_layout=0"
            n += 1
    spice.write_text("\n".join(lines) + "\n")
    return n


def subckt_ports(netlist, subckt: str) -> list:
    """Port order of `.subckt <subckt>` in a SPICE file (continuation lines joined)."""
    for line in logical_lines(Path(netlist).read_text()):
        toks = line.split()
        if len(toks) >= 2 and toks[0].lower() == ".subckt" and toks[1].lower() == subckt.lower():
            return [t for t in toks[2:] if "=" not in t and t.lower() != "params:"]
    raise ExtractError(f"no .subckt {subckt} in {netlist}")
