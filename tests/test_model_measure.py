import pytest

from conftest import CASES, run_deck

READ = CASES / "model_read_known.sp"
HOLD = CASES / "model_hold_known.sp"
REFERENCES = CASES / "model_references_known.sp"


def test_read_known_answer(tmp_path):
    assert run_deck(READ, tmp_path)["read_mv"] == pytest.approx(150.0, abs=0.01)


def test_read_sign_follows_the_outputs(tmp_path):
    assert run_deck(READ, tmp_path, {"vdiff": "-40m"})["read_mv"] == pytest.approx(-40.0, abs=0.01)


def test_read_short_run_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_deck(READ, tmp_path, {"tstop": "7.9u"})


def test_hold_known_answer(tmp_path):
    figures = run_deck(HOLD, tmp_path)
    assert figures["hold_step_vd_mv"] == pytest.approx(200.0, abs=0.1)
    assert figures["hold_step_vs_uv"] == pytest.approx(2000.0, abs=5)
    assert figures["hold_phi2_vs_uv"] == pytest.approx(2500.0, abs=5)
    assert figures["hold_step_vm_uv"] == pytest.approx(800.0, abs=5)
    assert figures["hold_q_cm_fc"] == pytest.approx(5.0, rel=0.02)
    assert figures["hold_high_mv"] == pytest.approx(1500.0, abs=1)
    assert figures["hold_low_mv"] == pytest.approx(-1200.0, abs=1)


def test_hold_step_sign(tmp_path):
    figures = run_deck(HOLD, tmp_path, {"vstep": "-100m"})
    assert figures["hold_step_vd_mv"] == pytest.approx(-100.0, abs=0.1)


def test_hold_short_run_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_deck(HOLD, tmp_path, {"tstop": "3.8u"})


def test_references_known_answer(tmp_path):
    figures = run_deck(REFERENCES, tmp_path)
    for tap in range(1, 17):
        assert figures[f"ladder_mv_tap{tap}"] == pytest.approx(12.0 * tap, abs=1e-3)
    assert figures["ladder_inject_mv"] == pytest.approx(390.0, abs=1e-3)
    assert figures["ladder_vcm_mv"] == pytest.approx(900.0, abs=1e-3)
    # bisection over 50 mV in 8 steps: 0.2 mV
    assert figures["compare_h_mv"] == pytest.approx(3.0, abs=0.2)
    assert figures["compare_l_mv"] == pytest.approx(-2.0, abs=0.2)


def test_references_offsets_swapped(tmp_path):
    figures = run_deck(REFERENCES, tmp_path, {"offset_h": "-2m", "offset_l": "3m"})
    assert figures["compare_h_mv"] == pytest.approx(-2.0, abs=0.2)
    assert figures["compare_l_mv"] == pytest.approx(3.0, abs=0.2)


def test_references_offset_out_of_range_prints_nothing(tmp_path):
    figures = run_deck(REFERENCES, tmp_path, {"offset_h": "30m"})
    assert "compare_h_mv" not in figures
    assert figures["compare_l_mv"] == pytest.approx(-2.0, abs=0.2)
