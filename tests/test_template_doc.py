"""docs/template.md states the levels that cideq/template.py derives from the table."""
import re
from pathlib import Path

from cideq.template import tall

DOC = Path(__file__).resolve().parent.parent / "docs" / "template.md"


def test_levels_in_doc_match_the_code():
    t = tall()
    rows = {}
    for line in DOC.read_text().splitlines():
        m = re.match(r"\|.*`(\w+)`.*\|\s*([0-9.]+)\s*\|", line)
        if m:
            rows[m.group(1)] = float(m.group(2))
    for name in ("n_bot", "n_top", "p_bot", "p_top"):
        assert abs(rows[name] - getattr(t, name)) < 1e-9, name
    assert f"{t.H:.2f}" in DOC.read_text()
