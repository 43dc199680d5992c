import pytest

from conftest import CASES, run_deck

DECK = CASES / "classify_known.sp"


def test_known_answers(tmp_path):
    figures = run_deck(DECK, tmp_path)
    assert figures["correct"] == 1
    assert figures["done_us"] == pytest.approx(10.49, abs=0.005)
    assert figures["ready_us"] == pytest.approx(1.99, abs=0.005)
    assert figures["idd_ua"] == pytest.approx(124.83, abs=0.2)
    assert figures["code"] == 2
    assert figures["read1"] == 2
    assert figures["read2"] == 1
    assert figures["vd1_mv"] == pytest.approx(200, abs=0.5)
    assert figures["vd2_mv"] == pytest.approx(-150, abs=0.5)
    assert figures["signal_ff"] == pytest.approx(1.8229, abs=0.002)
    assert figures["offset_ff"] == pytest.approx(0.2604, abs=0.002)
    assert figures["threshold_ff"] == pytest.approx(1.0, abs=1e-6)
    # reads of 2.0833 and -1.5625 fF: the weaker lies 0.5625 fF beyond the 1 fF threshold
    assert figures["margin_ff"] == pytest.approx(0.5625, abs=0.002)


def test_reads_in_the_other_order(tmp_path):
    figures = run_deck(DECK, tmp_path, {"vd1": -0.15, "vd2": 0.2})
    assert figures["signal_ff"] == pytest.approx(-1.8229, abs=0.002)
    assert figures["offset_ff"] == pytest.approx(0.2604, abs=0.002)


def test_negative_offset_margin(tmp_path):
    figures = run_deck(DECK, tmp_path, {"vd1": 0.15, "vd2": -0.2})
    assert figures["offset_ff"] == pytest.approx(-0.2604, abs=0.002)
    assert figures["margin_ff"] == pytest.approx(0.5625, abs=0.002)


def test_margin_follows_a_short_signal(tmp_path):
    # A pair that reads 1.2 fF each way leaves 0.2 fF, whatever the difference it was meant to be
    figures = run_deck(DECK, tmp_path, {"vd1": 0.1152, "vd2": -0.1152})
    assert figures["margin_ff"] == pytest.approx(0.2, abs=0.002)


def test_margin_of_a_valley_pair(tmp_path):
    figures = run_deck(DECK, tmp_path, {"delta_ff": -2, "code_out": 1, "vd1": -0.15, "vd2": 0.2})
    assert figures["margin_ff"] == pytest.approx(0.5625, abs=0.002)


def test_margin_of_an_equal_pair(tmp_path):
    # Equal pair: the larger read, 0.3125 fF, stays 0.6875 fF inside the threshold
    figures = run_deck(DECK, tmp_path, {"delta_ff": 0, "code_out": 0, "vd1": 0.03, "vd2": -0.01})
    assert figures["margin_ff"] == pytest.approx(0.6875, abs=0.002)


def test_misread_pair_has_negative_margin(tmp_path):
    figures = run_deck(DECK, tmp_path, {"vd1": 0.2, "vd2": 0.05})
    assert figures["margin_ff"] < -1


@pytest.mark.parametrize("delta, code, correct", [
    (2, 2, 1), (-2, 1, 1), (0, 0, 1),
    (-2, 2, 0), (2, 1, 0), (0, 2, 0), (2, 0, 0),
])
def test_finger_codes(tmp_path, delta, code, correct):
    figures = run_deck(DECK, tmp_path, {"delta_ff": delta, "code_out": code})
    assert figures["correct"] == correct


@pytest.mark.parametrize("inj, code, correct", [
    (0, 0, 1), (1, 2, 1), (2, 1, 1), (3, 0, 1),
    (1, 1, 0), (2, 2, 0), (3, 2, 0),
])
def test_injection_codes(tmp_path, inj, code, correct):
    figures = run_deck(DECK, tmp_path, {"test": 1, "inj": inj, "delta_ff": 0, "code_out": code})
    assert figures["correct"] == correct


def test_integration_count_scales_the_input(tmp_path):
    figures = run_deck(DECK, tmp_path, {"nint_value": 4})
    assert figures["signal_ff"] == pytest.approx(2 * 1.8229, abs=0.004)


def test_count_zero_reads_as_sixteen(tmp_path):
    figures = run_deck(DECK, tmp_path, {"nint_value": 0})
    assert figures["signal_ff"] == pytest.approx(1.8229 / 2, abs=0.002)


def test_cap_corner_moves_the_threshold(tmp_path):
    figures = run_deck(DECK, tmp_path, {"cint_ff": 171})
    assert figures["threshold_ff"] == pytest.approx(1.14, abs=0.001)
    assert figures["offset_ff"] == pytest.approx(0.2604 * 171 / 150, abs=0.002)


def test_error_flag_fails_the_pair(tmp_path):
    figures = run_deck(DECK, tmp_path, {"err_level": 1.8})
    assert figures["correct"] == 0


def test_missing_valid_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_deck(DECK, tmp_path, {"valid_at": "20u"})


def test_missing_decision_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_deck(DECK, tmp_path, {"cmp_level": 0})


def test_ready_time_follows_ready(tmp_path):
    assert run_deck(DECK, tmp_path, {"ready_at": "3.25u"})["ready_us"] == pytest.approx(1.49, abs=0.005)


def test_ready_before_pd_falls_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_deck(DECK, tmp_path, {"ready_at": "1u"})
