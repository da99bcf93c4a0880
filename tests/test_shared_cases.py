"""Every case the issues ship under ../shared/cases/ has a committed copy in tests/fixtures/
(file for file, byte for byte), which the tests named in its README row run; a clone without
shared/ beside it runs the committed copies.  A shared case without a copy fails: CI must run
every case."""
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SHARED = ROOT.parent / "shared" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
SHARED_CASES = sorted(p.name for p in SHARED.iterdir() if p.is_dir()) if SHARED.is_dir() else []


@pytest.mark.parametrize("case", SHARED_CASES)
def test_shared_case_is_committed_unchanged(case):
    mine, theirs = FIXTURES / case, SHARED / case
    assert mine.is_dir(), f"../shared/cases/{case} has no copy in tests/fixtures/ (CI must run it)"
    names = sorted(p.name for p in theirs.iterdir())
    assert names == sorted(p.name for p in mine.iterdir()), case
    for name in names:
        assert (mine / name).read_bytes() == (theirs / name).read_bytes(), f"{case}/{name}"


def test_every_committed_case_is_run_by_a_test():
    """Each tests/fixtures/c-* is read by some test file."""
    text = "\n".join(p.read_text() for p in (ROOT / "tests").glob("test_*.py"))
    for case in sorted(p.name for p in FIXTURES.glob("c-*")):
        assert f'"{case}"' in text, f"no test reads tests/fixtures/{case}"
