import pytest

from conftest import CASES, run_deck

DECK = CASES / "icmfb_known.sp"


def test_known_answer(tmp_path):
    figures = run_deck(DECK, tmp_path)
    assert figures["offset_mv"] == pytest.approx(1.5, abs=0.001)


def test_below_vcm(tmp_path):
    figures = run_deck(DECK, tmp_path, {"vmean": "-3m"})
    assert figures["offset_mv"] == pytest.approx(-3.0, abs=0.001)


def test_difference_is_ignored(tmp_path):
    figures = run_deck(DECK, tmp_path, {"vdiff": "-40m"})
    assert figures["offset_mv"] == pytest.approx(1.5, abs=0.001)


def test_vcm_is_the_reference(tmp_path):
    figures = run_deck(DECK, tmp_path, {"vcm_v": 0.9})
    assert figures["offset_mv"] == pytest.approx(1.5, abs=0.001)


def test_short_run_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_deck(DECK, tmp_path, {"tstop": "4.5u"})
