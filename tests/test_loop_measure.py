import math

import pytest

from conftest import CASES, run_deck

DECK = CASES / "loop_known.sp"
LOOPS = {"integrating_dm": "z_idm", "integrating_icmfb": "z_iin", "integrating_cmfb": "z_icm",
         "reset_dm": "z_rdm", "reset_cmfb": "z_rcm", "reset_icmfb": "z_rin", "hold_icmfb": "z_hin"}
DEFAULTS = {"z_idm": 0.5, "z_iin": 0.4, "z_icm": 0.6, "z_rdm": 0.35, "z_rcm": 0.7, "z_rin": 0.45,
            "z_hin": 0.55}
COMMON_MODE = ("z_iin", "z_icm", "z_rcm", "z_rin", "z_hin")


def margin(zeta):
    """Phase margin of the second-order loop whose closed loop has damping zeta."""
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)))


def damping(overshoot):
    log = math.log(overshoot)
    return -log / math.sqrt(math.pi**2 + log**2)


BOUND = margin(damping(0.005))


def check_margins(figures, dampings):
    for loop, name in LOOPS.items():
        assert figures[f"{loop}_pm_deg"] == pytest.approx(margin(dampings[name]), abs=1.0), loop
    dm = min(margin(dampings[name]) for name in ("z_idm", "z_rdm"))
    cm = min(margin(dampings[name]) for name in COMMON_MODE)
    assert figures["dm_pm_deg"] == pytest.approx(dm, abs=1.0)
    assert figures["cm_pm_deg"] == pytest.approx(cm, abs=1.0)


def test_known_margins(tmp_path):
    check_margins(run_deck(DECK, tmp_path), DEFAULTS)


def test_other_dampings(tmp_path):
    dampings = {"z_idm": 0.25, "z_iin": 0.7, "z_icm": 0.3, "z_rdm": 0.55, "z_rcm": 0.2, "z_rin": 0.6,
                "z_hin": 0.4}
    check_margins(run_deck(DECK, tmp_path, dampings), dampings)


@pytest.mark.parametrize("worst", ["z_idm", "z_rdm"])
def test_worst_differential_loop(tmp_path, worst):
    dampings = dict(DEFAULTS, z_idm=0.6, z_rdm=0.6)
    dampings[worst] = 0.3
    figures = run_deck(DECK, tmp_path, dampings)
    assert figures["dm_pm_deg"] == pytest.approx(margin(0.3), abs=1.0)


@pytest.mark.parametrize("worst", COMMON_MODE)
def test_worst_common_mode_loop(tmp_path, worst):
    dampings = dict(DEFAULTS, z_iin=0.65, z_icm=0.65, z_rcm=0.65, z_rin=0.65, z_hin=0.65)
    dampings[worst] = 0.3
    figures = run_deck(DECK, tmp_path, dampings)
    assert figures["cm_pm_deg"] == pytest.approx(margin(0.3), abs=1.0)


def test_no_ringing_prints_the_bound(tmp_path):
    figures = run_deck(DECK, tmp_path, {"z_idm": 1.3, "z_rcm": 1.3})
    assert figures["integrating_dm_pm_deg"] == pytest.approx(BOUND, abs=0.01)
    assert figures["reset_cmfb_pm_deg"] == pytest.approx(BOUND, abs=0.01)
    assert figures["dm_pm_deg"] == pytest.approx(margin(0.35), abs=1.0)


def test_overdamped_reset_loop_prints_the_bound(tmp_path):
    # No second lobe in the window: the steepest fall is at its end
    figures = run_deck(DECK, tmp_path, {"z_rin": 1.3})
    assert figures["reset_icmfb_pm_deg"] == pytest.approx(BOUND, abs=0.01)
    assert figures["cm_pm_deg"] == pytest.approx(margin(0.4), abs=1.0)


@pytest.mark.parametrize("r_vcm", ["1k", "5k"])
def test_reset_loop_with_a_slower_or_faster_vcm_step(tmp_path, r_vcm):
    figures = run_deck(DECK, tmp_path, {"z_rin": 0.3, "r_vcm": r_vcm})
    assert figures["reset_icmfb_pm_deg"] == pytest.approx(margin(0.3), abs=1.5)


@pytest.mark.parametrize("gain", [3, -3, 1.5])
def test_hold_loop_either_way(tmp_path, gain):
    figures = run_deck(DECK, tmp_path, {"z_hin": 0.3, "g_hin": gain})
    assert figures["hold_icmfb_pm_deg"] == pytest.approx(margin(0.3), abs=1.0)
    assert figures["cm_pm_deg"] == pytest.approx(margin(0.3), abs=1.0)


@pytest.mark.parametrize("r_vcm", ["1k", "5k"])
def test_hold_loop_with_a_slower_or_faster_vcm_step(tmp_path, r_vcm):
    figures = run_deck(DECK, tmp_path, {"z_hin": 0.25, "r_vcm": r_vcm})
    assert figures["hold_icmfb_pm_deg"] == pytest.approx(margin(0.25), abs=1.5)


def test_hold_loop_that_does_not_move_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_deck(DECK, tmp_path, {"g_hin": 0})


def test_reset_loop_that_does_not_follow_leaves_no_common_mode_figure(tmp_path):
    # A loop parked or dead in reset has no margin: the common-mode figure is left out, so its row fails
    figures = run_deck(DECK, tmp_path, {"g_rin": -0.3, "z_rin": 0.2})
    assert "reset_icmfb_pm_deg" not in figures
    assert "cm_pm_deg" not in figures
    assert figures["dm_pm_deg"] > 0


def test_flat_response_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_deck(DECK, tmp_path, {"a_idm": 0})


def test_charge_left_on_the_outputs_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_deck(DECK, tmp_path, {"z_rcm": 60})


def test_missing_node_fails(tmp_path):
    deck = tmp_path / "loop_no_icm.sp"
    deck.write_text(DECK.read_text().replace("bicm icm 0", "bicm icm_other 0"))
    with pytest.raises(RuntimeError):
        run_deck(deck, tmp_path)


def test_short_run_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_deck(DECK, tmp_path, {"tstop": "3.2u"})


def test_run_that_ends_inside_the_hold_window_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_deck(DECK, tmp_path, {"tstop": "3.7u"})
