import pytest

from conftest import CASES, run_deck

DECK = CASES / "txtest_known.sp"


def test_known_answer(tmp_path):
    figures = run_deck(DECK, tmp_path)
    assert figures["plate_a1_pct"] == pytest.approx(90.0, abs=0.01)
    assert figures["plate_a2_pct"] == pytest.approx(-100.0, abs=0.01)
    assert figures["plate_b1_pct"] == pytest.approx(110.0, abs=0.01)
    assert figures["plate_b2_pct"] == pytest.approx(-85.0, abs=0.01)
    assert figures["still_pct"] == pytest.approx(5.0, abs=0.01)
    assert figures["vinj_mv"] == pytest.approx(400.0, abs=0.01)


def test_step_is_signed(tmp_path):
    figures = run_deck(DECK, tmp_path, {"a1": -0.36, "b2": 0.34})
    assert figures["plate_a1_pct"] == pytest.approx(-90.0, abs=0.01)
    assert figures["plate_b2_pct"] == pytest.approx(85.0, abs=0.01)


def test_step_is_against_the_ladder_levels(tmp_path):
    figures = run_deck(DECK, tmp_path, {"vinj": 0.8})
    assert figures["plate_a1_pct"] == pytest.approx(45.0, abs=0.01)
    assert figures["plate_b1_pct"] == pytest.approx(55.0, abs=0.01)
    assert figures["still_pct"] == pytest.approx(2.5, abs=0.01)


def test_step_after_phi2_counts_nothing(tmp_path):
    figures = run_deck(DECK, tmp_path, {"late_ns": 245})
    for name in ("plate_a1_pct", "plate_a2_pct", "plate_b1_pct", "plate_b2_pct", "still_pct"):
        assert figures[name] == pytest.approx(0.0, abs=0.01)


def test_still_is_unsigned(tmp_path):
    figures = run_deck(DECK, tmp_path, {"still": -0.06})
    assert figures["still_pct"] == pytest.approx(15.0, abs=0.01)


def test_missing_plate_fails(tmp_path):
    deck = tmp_path / "case" / DECK.name
    deck.parent.mkdir()
    deck.write_text(DECK.read_text().replace("xinject stand_in_inject\n", ""))
    with pytest.raises(RuntimeError):
        run_deck(deck, tmp_path)


def test_short_run_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_deck(DECK, tmp_path, {"tstop": "8.6u"})
