import pytest

from conftest import CASES, run_deck

DECK = CASES / "powerdown_known.sp"


def test_known_answers(tmp_path):
    figures = run_deck(DECK, tmp_path)
    assert figures["idd_pd_ua"] == pytest.approx(0.2, abs=0.001)
    assert figures["idd_active_ua"] == pytest.approx(100, abs=0.1)
    assert figures["wake_bias_us"] == pytest.approx(1.229, abs=0.002)
    assert figures["wake_ref_us"] == pytest.approx(2.729, abs=0.002)
    assert figures["wake_ocm_us"] == pytest.approx(4.229, abs=0.002)
    assert figures["wake_us"] == pytest.approx(4.229, abs=0.002)
    assert figures["ibo_ua"] == pytest.approx(10, abs=0.01)
    assert figures["ocm_v"] == pytest.approx(0.9, abs=1e-4)


def test_the_slowest_signal_wins(tmp_path):
    # the output common mode is back in band at 1.229 us, so VCM's 2.729 us sets the time
    figures = run_deck(DECK, tmp_path, {"ocm_us": 1})
    assert figures["wake_ocm_us"] == pytest.approx(1.229, abs=0.002)
    assert figures["wake_us"] == pytest.approx(2.729, abs=0.002)


def test_rising_current_in_power_down_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_deck(DECK, tmp_path, {"idd_late": "0.1u"})


def test_bias_left_on_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_deck(DECK, tmp_path, {"ibo_pd": "10u"})


def test_signal_held_through_power_down_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_deck(DECK, tmp_path, {"vcm_pd": 0.9})


def test_unsettled_end_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_deck(DECK, tmp_path, {"ocm_end": 0.91})


def test_missing_vector_fails(tmp_path):
    text = DECK.read_text().replace("let ocm = v(nocm)\n", "")
    broken = tmp_path / "case"
    broken.mkdir()
    deck = broken / "powerdown_missing.sp"
    deck.write_text(text)
    with pytest.raises(RuntimeError):
        run_deck(deck, tmp_path)


def test_bias_back_before_the_first_sample(tmp_path):
    # in band by 0.1 us, so the first sample after pd falls, at 0.229 us, is the bias's time
    figures = run_deck(DECK, tmp_path, {"ib_us": 0.1})
    assert figures["wake_bias_us"] == pytest.approx(0.229, abs=0.002)
