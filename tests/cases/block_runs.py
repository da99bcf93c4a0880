"""What every routed block's run must show (flow/div16/run.sh output), and the flow's Python
helpers loaded as modules, shared by the block tests (div16, all_cells)."""
import importlib.util
import re
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FLOW = ROOT / "flow" / "div16"
ROW_ONLY = ("cideq_tap", "cideq_fill_1")     # placed by the flow, in no netlist
STA_KINDS = ("min_period", "min_pulse_width", "max_slew", "max_capacitance", "min_capacitance")


def load_module(name, path):
    m = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(m)
    m.loader.exec_module(mod)
    return mod


def tt_spec(spec_mod, tmp):
    """flow/div16/spec.csv cut to its tt corner (synthetic STA folders hold one corner)."""
    return corner_spec(spec_mod, tmp, "tt")


def corner_spec(spec_mod, tmp, corner):
    """flow/div16/spec.csv cut to one of its corners."""
    others = tuple(f"{k},{c}," for c in ("tt", "ss", "ff") if c != corner for k in ("corner", "derate"))
    rows = [r for r in (FLOW / "spec.csv").read_text().splitlines(True) if not r.startswith(others)]
    (Path(tmp) / f"spec_{corner}.csv").write_text("".join(rows))
    return spec_mod.load(Path(tmp) / f"spec_{corner}.csv")


def assert_block_passes(out, design, netlist):
    """run.sh's output on `design`: PASS; kit DRC 0, kit LVS match, check tall 0, supplies
    joined by metal; the routed block holds exactly the instances of `netlist` plus taps (both
    ends of each of the 3 rows) and fill; every STA check ran at every corner and the
    violations are exactly the design's rows of tests/unmet.csv."""
    from cideq.sim import block
    log = out.stdout + out.stderr
    assert out.returncode == 0 and f"{design}: PASS" in out.stdout, log[-4000:]
    assert "drc: 0 violation(s)" in out.stdout and "lvs: PASS" in out.stdout, log[-4000:]
    assert "check tall: 0 finding(s)" in out.stdout, log[-4000:]
    assert re.search(r"^supply: 0 problem\(s\); [1-9]\d* VDD and [1-9]\d* VSS cell label", out.stdout,
                     re.M), log[-4000:]
    m = re.search(r"^masters: (.*)$", out.stdout, re.M)
    assert m, log[-4000:]
    routed = dict((k, int(v)) for k, v in (kv.split("=") for kv in m.group(1).split()))
    want = Counter(i.cell for i in block.read_verilog(netlist).instances)
    assert {k: v for k, v in routed.items() if k not in ROW_ONLY} == dict(want), routed
    assert routed.get("cideq_tap", 0) >= 2 * 3, routed
    for corner in ("ss", "tt", "ff"):
        assert f"sta: {corner} setup/hold: no data paths" in out.stdout, log[-4000:]
        for kind in ("recovery", "removal"):   # every msr RESET_B against its CK
            assert re.search(rf"^sta: {corner} {kind} worst slack .* over 2 endpoint\(s\)", out.stdout,
                             re.M), log[-4000:]
        for kind in STA_KINDS:
            assert f"sta: {corner} {kind} worst slack" in out.stdout, log[-4000:]
    assert "of the STA step against spec.csv: 0 problem(s)" in out.stdout, log[-4000:]
    assert "; 0 check(s) missing" in out.stdout and "VIOLATION not in" not in out.stdout, log[-4000:]
    print(log)
