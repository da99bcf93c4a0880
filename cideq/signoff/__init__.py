"""Sign-off runners: kit DRC, kit LVS and the "no kit cell copied" XOR check.

Every kit run gets its own folder build/run/<step>/<cell>/.  Pass/fail is
never read from a kit script's exit code: DRC counts the items of the
.lyrdb it wrote, LVS reads the comparison verdict from the deck's log.
"""
import os
import subprocess
from pathlib import Path

from .. import kit

REPO = Path(__file__).resolve().parent.parent.parent
BUILD = REPO / "build"


class SignoffError(RuntimeError):
    """A kit run crashed or wrote no report: neither pass nor fail."""


def run_dir_for(step: str, cell: str) -> Path:
    """build/run/<step>/<cell>/ (the one folder for one run)."""
    return BUILD / "run" / step / cell


def clean_run_dir(run_dir: Path, patterns=("*.lyrdb", "*.lvsdb", "*.log", "*.cir", "*.txt")):
    """Make run_dir and remove what an earlier run left in it (reports, logs),
    so a stale report can never be read as this run's result."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for pat in patterns:
        for f in run_dir.glob(pat):
            if f.is_file():
                f.unlink()
    return run_dir


def kit_env() -> dict:
    """Environment for the kit scripts: PDK must name this kit (see KIT_NOTES)."""
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["PDK_ROOT"] = str(kit.root().parent)
    return env


def kit_python() -> str:
    """$PYTHON_EXE, else /opt/eda/bin/python3 when present, else kit.python_exe()."""
    if os.environ.get("PYTHON_EXE"):
        return os.environ["PYTHON_EXE"]
    if Path("/opt/eda/bin/python3").exists():
        return "/opt/eda/bin/python3"
    return kit.python_exe()


def run_kit_script(script: Path, args, run_dir: Path, out_name: str) -> subprocess.CompletedProcess:
    """Run a kit Python script with the kit's Python; stdout+stderr go to run_dir/out_name."""
    cmd = [kit_python(), str(script), *[str(a) for a in args]]
    out = Path(run_dir) / out_name
    with open(out, "w") as fh:
        fh.write("# " + " ".join(cmd) + "\n")
        fh.flush()
        proc = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, env=kit_env(), cwd=str(run_dir))
    return proc
