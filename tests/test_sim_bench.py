"""ngspice divide-by-2 bench, validated on the kit sg13g2_dfrbp_1 (KIT_NOTES figures)."""
import pytest

from cideq import kit
from cideq.sim import bench, extract, report

DFF = report.DFRBP
PINS = report.DFRBP_PINS
TT = bench.CORNERS["tt"]
SS = bench.CORNERS["ss"]


@pytest.fixture(scope="module")
def sch():
    try:
        return kit.path(kit.STDCELL_SPICE)
    except kit.NoKit as e:
        pytest.fail(str(e))


@pytest.fixture(scope="module")
def pex(sch):
    return extract.magic_extract(kit.path(kit.STDCELL_GDS), DFF)


def test_pins_must_cover_ports(sch):
    with pytest.raises(bench.SimError, match="not connected"):
        bench.deck_text(sch, DFF, bench.parse_pins("CLK=ck Q=q VDD=vdd VSS=vss"), *TT, 1e9)
    with pytest.raises(bench.SimError, match="no port on net"):
        bench.parse_pins("CLK=ck VDD=vdd VSS=vss")


def test_deck_and_folder(sch):
    r = bench.simulate(sch, DFF, PINS, *TT, 1e9, label="test.deck")
    assert r.folder == bench.run_root() / "test.deck" / "mos_tt_27C_1.2V_1000.000MHz"
    assert "set num_threads=1" in (r.folder / ".spiceinit").read_text()
    deck = (r.folder / "deck.sp").read_text()
    assert "Xld_q " in deck and "Xld_qn " in deck          # fanout-1 load on Q and Q_N
    assert len(r.q) == bench.CYCLES - bench.SETTLE


def test_divides_and_energy_schematic(sch):
    ok, fast, (e, div) = bench.parallel([
        (bench.divides, (sch, DFF, PINS) + TT + (1e9,)),
        (bench.divides, (sch, DFF, PINS) + TT + (5e9,)),
        (bench.energy_per_cycle, (sch, DFF, PINS) + TT, {"freq": 2e9}),
    ])
    assert ok is True
    assert fast is False
    assert div is True and 10e-15 < e < 200e-15


def test_fmax_needs_division_at_f_lo(sch):
    with pytest.raises(bench.FmaxError):
        bench.fmax(sch, DFF, PINS, *TT, f_lo=6e9, f_hi=8e9, steps=1)


def test_kit_reference_figures(sch, pex):
    """Coarse bisection (6 steps) reproduces the KIT_NOTES figures within 4 %."""
    ref = report.kit_reference()
    jobs = [(sch, "schematic", "tt", TT, 2.5e9, 4e9), (pex, "extracted", "tt", TT, 2.5e9, 4e9),
            (sch, "schematic", "ss", SS, 1.5e9, 2.5e9), (pex, "extracted", "ss", SS, 1.5e9, 2.5e9)]
    res = bench.parallel([(bench.fmax, (net, DFF, PINS) + c,
                           {"f_lo": lo, "f_hi": hi, "steps": 6, "label": f"test.{src}"})
                          for net, src, _, c, lo, hi in jobs], workers=2)
    for (net, src, corner, c, lo, hi), f in zip(jobs, res):
        want = ref[src][corner]
        assert abs(f / want - 1) < 0.04, (src, corner, f, want)
