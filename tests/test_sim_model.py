"""Verilog model runner and the sequence comparison (no kit needed)."""
from pathlib import Path

import pytest

from cideq.sim import divbench, model

CASES = Path(__file__).parent / "cases"


def test_test_model_toggles_every_cycle():
    seq = model.q_sequence(CASES / "test_div2.v", "test_div2", 12)
    assert len(seq) == 12
    assert all(a != b for a, b in zip(seq, seq[1:]))
    assert set(seq) == {0, 1}


def test_reference_model_matches_test_model():
    ref = model.q_sequence(divbench.repo_root() / divbench.REF_MODEL, divbench.REF_MODULE, 12)
    assert ref == model.q_sequence(CASES / "test_div2.v", "test_div2", 12)


def test_x_model_is_minus_one(tmp_path):
    v = tmp_path / "xdiv.v"
    v.write_text("module xdiv(input CK, output reg Q);\n"
                 "  always @(posedge CK) Q <= ~Q;\nendmodule\n")
    assert model.q_sequence(v, "xdiv", 4, run_dir=tmp_path / "run") == [-1] * 4


def test_bad_model_raises(tmp_path):
    v = tmp_path / "bad.v"
    v.write_text("module bad(input CK, output Q);\n  syntax error here\nendmodule\n")
    with pytest.raises(model.ModelError):
        model.q_sequence(v, "bad", 4, run_dir=tmp_path / "run")


def test_matches_any_phase():
    n = divbench.NCYC
    ref = list(model.q_sequence(CASES / "test_div2.v", "test_div2", n + divbench.MAX_PHASE))
    assert divbench.matches(ref[:n], ref)
    assert divbench.matches(ref[1:n + 1], ref)                # the other initial state
    assert not divbench.matches([1] * n, ref)                 # stuck
    assert not divbench.matches(([1, 1, 0, 0] * n)[:n], ref)  # divide-by-4
    assert not divbench.matches(([0, 1, 0] * n)[:n], ref)     # divide-by-3
