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


def magic_extract(gds, cell: str, run_dir=None) -> Path:
    """Extract `cell` from `gds` with coupling and area caps (cthresh 0).

    Returns the .spice path (run_dir/<cell>.spice, default build/run/pex/<cell>/)
    with `pre_layout=0` on every sg13_lv_nmos/pmos device.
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
    return out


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
    text = Path(netlist).read_text()
    logical = []
    for line in text.splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)
    for line in logical:
        toks = line.split()
        if len(toks) >= 2 and toks[0].lower() == ".subckt" and toks[1].lower() == subckt.lower():
            return [t for t in toks[2:] if "=" not in t and t.lower() != "params:"]
    raise ExtractError(f"no .subckt {subckt} in {netlist}")
