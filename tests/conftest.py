"""Shared fixtures.  A test that needs the kit and finds none fails with `nokit`."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
sys.path.insert(0, str(ROOT / "tests" / "cases"))


@pytest.fixture(scope="session")
def kit_root():
    from cideq import kit
    try:
        return kit.root()
    except kit.NoKit as e:
        pytest.fail(str(e), pytrace=False)


@pytest.fixture(scope="session")
def lib_gds(kit_root):
    """The library drawn from source once per session into build/ (the build the sign-off reads)."""
    from cideq.draw import draw_all
    draw_all(ROOT / "cells", BUILD)
    return BUILD / "lib.gds"


@pytest.fixture
def run_dir(request):
    """build/run/test/<test name>/, emptied first."""
    import shutil
    d = BUILD / "run" / "test" / request.node.name.replace("[", "_").replace("]", "")
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    return d


@pytest.fixture(scope="session")
def div16_run(lib_gds):
    """flow/div16/run.sh once per session (ORFS, kit DRC/LVS, check tall, STA at the
    spec's corners): the CompletedProcess.  The run folder goes first, so that a run
    that stops early leaves nothing of an earlier one."""
    return _block_run("div16", ROOT / "flow" / "div16" / "div16.v")


# shared/cases/c-block-all (issue 22): the netlist the flow reads is the committed copy itself
ALL_CELLS_V = ROOT / "tests" / "fixtures" / "c-block-all" / "all_cells.v"


@pytest.fixture(scope="session")
def all_cells_run(lib_gds):
    """flow/div16/run.sh once per session on all_cells (tests/fixtures/c-block-all/all_cells.v:
    every row cell with Liberty views), in build/run/flow/all_cells/: the CompletedProcess."""
    return _block_run("all_cells", ALL_CELLS_V)


def _block_run(design, netlist):
    """run.sh on one design (CIDEQ_DESIGN, CIDEQ_NETLIST set here, whatever the shell holds);
    its run folder goes first."""
    import os
    import shutil
    import subprocess
    shutil.rmtree(BUILD / "run" / "flow" / design, ignore_errors=True)
    env = dict(os.environ, NUM_CORES=os.environ.get("NUM_CORES", "2"), CIDEQ_DESIGN=design,
               CIDEQ_NETLIST=str(netlist))
    return subprocess.run(["bash", str(ROOT / "flow" / "div16" / "run.sh")], capture_output=True,
                          text=True, env=env)
