"""The characterization method on the kit's own cells (stand-ins for ours):
figures close to the kit's Liberty, and the one-arc re-simulation and the
damage checks end to end.  Needs the kit (fails with `nokit` without it)."""
import copy

from cideq import kit
from cideq.liberty import char, check, write


def _kit_lib():
    kit.root()
    return write.read(kit.path(kit.STDCELL_LIB_TT))


def _kit_value(lib, cell, related, pin, name, i, j):
    for t in lib.one("cell", cell).one("pin", pin).find("timing"):
        if t.get("related_pin").strip('"') == related:
            i1, i2, rows = write.table(t.one(name))
            return i1[i], i2[j], rows[i][j]
    raise KeyError(name)


def test_inverter_point_near_kit_liberty(tmp_path):
    ref = _kit_lib()
    nl = char.prepare_netlist(char.CELLS["cideq_inv_1"], "kit-schematic", tmp_path)
    s, c, _ = _kit_value(ref, "sg13g2_inv_1", "A", "Y", "cell_rise", 1, 1)
    got = char.sim_comb_point(nl, s, c, tmp_path / "p")
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        want = _kit_value(ref, "sg13g2_inv_1", "A", "Y", name, 1, 1)[2]
        assert abs(got[name] - want) <= 0.2 * want, (name, got[name], want)
    leak = char.sim_comb_leakage(nl, tmp_path / "leak")
    kit_leak = float(ref.one("cell", "sg13g2_inv_1").get("cell_leakage_power"))
    assert abs(sum(leak.values()) / 2 - kit_leak) <= 0.5 * kit_leak, (leak, kit_leak)


def test_dfrbp_divider_point_near_kit_liberty(tmp_path):
    ref = _kit_lib()
    nl = char.prepare_netlist(char.CELLS["cideq_tspc_div2"], "kit-schematic", tmp_path)
    s, c, _ = _kit_value(ref, "sg13g2_dfrbp_1", "CLK", "Q", "cell_rise", 1, 1)
    got = char.sim_div_point(nl, s, c, tmp_path / "p")
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        want = _kit_value(ref, "sg13g2_dfrbp_1", "CLK", "Q", name, 1, 1)[2]
        assert abs(got[name] - want) <= 0.2 * want, (name, got[name], want)


def test_characterize_resim_and_damage(tmp_path):
    kit.root()
    out = tmp_path / "inv.lib"
    lib = char.characterize(out, ["cideq_inv_1", "cideq_fill_1"], "kit-schematic",
                            workers=2, run_root=tmp_path / "run", log=lambda *a: None)
    assert out.exists()
    ok, log = check.sta_check(out)
    assert ok, log
    committed, measured = check.resim_arc(out, "cideq_inv_1", "A->Y:cell_fall", (2, 2),
                                          run_root=tmp_path / "run")
    assert check.arc_ok(committed, measured), (committed, measured)
    assert abs(committed - measured) < 1e-6          # same deck, same numbers
    # a Liberty delay halved: caught by the re-simulation and by the comparison
    damaged = copy.deepcopy(lib)
    t = check.arc_table(damaged, "cideq_inv_1", "A->Y:cell_fall")
    i1, i2, rows = write.table(t)
    rows[2][2] /= 2
    t.attrs = [(n, write.Complex([write.num_list(r) for r in rows]) if n == "values" else v)
               for n, v in t.attrs]
    assert not check.arc_ok(rows[2][2], measured)
    assert check.regen_compare(lib, damaged)
    assert check.regen_compare(out, lib) == []
