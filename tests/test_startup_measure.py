import pytest

from conftest import CASES, run_deck

DECK = CASES / "startup_known.sp"


def test_known_answers(tmp_path):
    # ibo is the later one: 2.75 us - 0.9 us
    figures = run_deck(DECK, tmp_path)
    assert figures["settle_us"] == pytest.approx(1.85, abs=0.02)
    assert figures["ibo_ua"] == pytest.approx(10.0, abs=0.01)
    assert figures["ibi_ua"] == pytest.approx(5.0, abs=0.01)


def test_the_later_current_wins(tmp_path):
    # ibi now reaches its band at 1 + 0.95 * 3 = 3.85 us
    figures = run_deck(DECK, tmp_path, {"ti_us": 3})
    assert figures["settle_us"] == pytest.approx(2.95, abs=0.02)


def test_current_that_does_not_stay_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_deck(DECK, tmp_path, {"io_end": 0})
