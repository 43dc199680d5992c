import math

import pytest

from conftest import CASES, run_deck

DECK = CASES / "loop_known.sp"
FP1, FP2 = 10e3, 10e6


def margin(gain):
    """Phase margin of A / ((1 + s / w1) (1 + s / w2)), from its 0 dB crossing."""
    lo, hi = 1.0, 1e10
    for _ in range(200):
        f = math.sqrt(lo * hi)
        mag = gain / math.sqrt((1 + (f / FP1) ** 2) * (1 + (f / FP2) ** 2))
        lo, hi = (f, hi) if mag > 1 else (lo, f)
    return 180 - math.degrees(math.atan(f / FP1) + math.atan(f / FP2))


GAINS = {"a_rdm": 100, "a_idm": 300, "a_rcm": 50, "a_icm": 80, "a_iin": 40, "a_ihd": 60}


def test_known_answers(tmp_path):
    figures = run_deck(DECK, tmp_path)
    assert figures["reset_dm_pm_deg"] == pytest.approx(margin(100), abs=0.3)
    assert figures["integrating_dm_pm_deg"] == pytest.approx(margin(300), abs=0.3)
    assert figures["reset_cmfb_pm_deg"] == pytest.approx(margin(50), abs=0.3)
    assert figures["integrating_cmfb_pm_deg"] == pytest.approx(margin(80), abs=0.3)
    assert figures["integrating_icmfb_pm_deg"] == pytest.approx(margin(40), abs=0.3)
    assert figures["hold_icmfb_pm_deg"] == pytest.approx(margin(60), abs=0.3)
    assert figures["dm_pm_deg"] == pytest.approx(margin(300), abs=0.3)
    assert figures["cm_pm_deg"] == pytest.approx(margin(80), abs=0.3)


def test_worst_in_the_other_order(tmp_path):
    figures = run_deck(DECK, tmp_path, {"a_rdm": 300, "a_idm": 100, "a_rcm": 2000, "a_ihd": 20})
    assert figures["dm_pm_deg"] == pytest.approx(margin(300), abs=0.3)
    assert figures["cm_pm_deg"] == pytest.approx(margin(2000), abs=0.3)


def test_loop_that_never_crosses_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_deck(DECK, tmp_path, {"a_iin": 0.5})
