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
