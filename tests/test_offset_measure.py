import pytest

from conftest import CASES, run_deck

DECK = CASES / "offset_known.sp"


def test_known_answer(tmp_path):
    # 12 mV after 8 integrations of 1.8 V on 150 fF: 12m * 150 / (8 * 1.8) = 0.125 fF
    figures = run_deck(DECK, tmp_path)
    assert figures["offset_mv"] == pytest.approx(12.0, abs=0.001)
    assert figures["offset_ff"] == pytest.approx(0.125, abs=1e-5)


def test_sign_follows_the_outputs(tmp_path):
    figures = run_deck(DECK, tmp_path, {"vdiff": "-6m"})
    assert figures["offset_ff"] == pytest.approx(-0.0625, abs=1e-5)


def test_scale_follows_cint_and_supply(tmp_path):
    figures = run_deck(DECK, tmp_path, {"cint_ff": 171, "vdd_v": 1.62})
    assert figures["offset_ff"] == pytest.approx(0.012 * 171 / (8 * 1.62), abs=1e-5)


def test_short_run_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_deck(DECK, tmp_path, {"tstop": "7.9u"})
