import pytest

from conftest import CASES, run_deck

DECK = CASES / "parasitic_known.sp"


def test_known_answers(tmp_path):
    # 0.4 V and 0.38 V: a 5% change; 8 * 5 fF * 1.8 V / 150 fF = 0.48 V, so the gain is 83.33%
    figures = run_deck(DECK, tmp_path)
    assert figures["vd121_mv"] == pytest.approx(400, abs=0.1)
    assert figures["vd484_mv"] == pytest.approx(380, abs=0.1)
    assert figures["change_pct"] == pytest.approx(5.0, abs=0.01)
    assert figures["gain_pct"] == pytest.approx(83.333, abs=0.01)


def test_change_in_the_other_order(tmp_path):
    # A rise is as bad as a fall, and the reference is the 121 fF read
    figures = run_deck(DECK, tmp_path, {"v121": 0.38, "v484": 0.4})
    assert figures["change_pct"] == pytest.approx(5.263, abs=0.01)


def test_negative_output(tmp_path):
    figures = run_deck(DECK, tmp_path, {"v121": -0.4, "v484": -0.38})
    assert figures["change_pct"] == pytest.approx(5.0, abs=0.01)
    assert figures["gain_pct"] == pytest.approx(-83.333, abs=0.01)


def test_gain_follows_cint(tmp_path):
    figures = run_deck(DECK, tmp_path, {"cint_ff": 171})
    assert figures["gain_pct"] == pytest.approx(83.333 * 171 / 150, abs=0.01)


def test_missing_output_fails(tmp_path):
    deck = tmp_path / "missing.sp"
    deck.write_text(DECK.read_text().replace("voutn outn 0", "voutn outx 0"))
    with pytest.raises(RuntimeError):
        run_deck(deck, tmp_path)
