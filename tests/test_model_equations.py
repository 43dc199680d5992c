import dataclasses
import itertools

import pytest

from model import Channel, Params, decide
from model import charge, integrator, ladder
from model.decision import comparators

FEMTO = 1e-15


def ideal_params(**changes):
    """A channel with infinite gain, no wiring and no loop residue, at 1.62 V with a 150 fF Cint."""
    values = dict(
        corner="test", vdd=1.62, temperature=-20.0, c_int=150e-15, c_int_layout=0.0, c_summing=0.0,
        c_inject=9.2e-15, v_inject=1.62 * 2 / 9.2, c_rx_switch=0.0, gain_phi2=1e15, gain_settled=1e15,
        icm_residual=0.0, swing_high=1.5, swing_low=-1.5,
        thresholds=tuple(ladder.ideal_threshold(tap, 1.62) for tap in range(1, 17)),
    )
    values.update(changes)
    return Params(**values)


def test_ideal_charge_transfer():
    # 8 * 1.62 V * 2 fF / 150 fF
    assert integrator.ideal_output(2 * FEMTO, 1.62, 150 * FEMTO, 8) == pytest.approx(0.1728)
    output = Channel(ideal_params()).output(60, 58, integrations=8, polarity=0)
    assert output == pytest.approx(0.1728, rel=1e-9)


def test_read_two_reverses_the_sign():
    channel = Channel(ideal_params())
    assert channel.output(60, 58, integrations=8, polarity=1) == pytest.approx(-0.1728, rel=1e-9)


def test_wiring_beside_cint_lowers_the_gain():
    output = Channel(ideal_params(c_int_layout=20e-15)).output(2, 0, integrations=8, polarity=0)
    assert output == pytest.approx(0.1728 * 150 / 170, rel=1e-9)


def test_finite_gain_loses_the_lines_share():
    # one clock: Cfb vd = q - (C_L + C_D) / 2 vd / A - (Cfb + C_s) vd / A
    params = ideal_params(gain_phi2=100.0, gain_settled=100.0, c_summing=50e-15)
    channel = Channel(params)
    c_line = 121e-15 + 2e-15 + 9.2e-15
    c_dummy = 121e-15 + 9.2e-15
    expected = 1.62 * 2e-15 / (150e-15 + ((c_line + c_dummy) / 2 + 200e-15) / 100)
    assert channel.output(2, 0, integrations=1, polarity=0) == pytest.approx(expected, rel=1e-9)


def test_finite_gain_grows_with_the_parasitic():
    channel = Channel(ideal_params(gain_phi2=100.0, gain_settled=100.0))
    small = channel.output(5, 0, integrations=8, polarity=0, cp_ff=121)
    large = channel.output(5, 0, integrations=8, polarity=0, cp_ff=484)
    assert 0 < large < small


def test_common_mode_residual_acts_through_the_lines_difference():
    params = ideal_params(icm_residual=4e10)
    channel = Channel(params)
    balanced = channel.output(2, 0, integrations=8, polarity=0, cp_ff=121, cd_ff=123)
    unbalanced = channel.output(2, 0, integrations=8, polarity=0, cp_ff=484)
    assert balanced == pytest.approx(0.1728, rel=1e-3)
    assert unbalanced < 0.1728 * 0.99


def test_saturation():
    params = ideal_params(swing_high=1.2, swing_low=-0.9)
    channel = Channel(params)
    assert channel.output(60, 0, integrations=8, polarity=0) == pytest.approx(1.2)
    assert channel.output(0, 60, integrations=8, polarity=0) == pytest.approx(-0.9)


def test_offset_is_referred_through_cint():
    channel = Channel(ideal_params())
    assert channel.output(58, 58, integrations=8, polarity=0, offset_ff=0.5) == pytest.approx(8 * 1.62 * 0.5 / 150)
    assert channel.output(58, 58, integrations=8, polarity=1, offset_ff=0.5) == pytest.approx(8 * 1.62 * 0.5 / 150)


def test_ladder_threshold():
    # 2 N VDD / 300 at N = 8 and 1.62 V
    assert ladder.ideal_threshold(8, 1.62) == pytest.approx(0.0864)
    thresholds = tuple(ladder.ideal_threshold(tap, 1.62) * 1.01 for tap in range(1, 17))
    assert ladder.tap_error(thresholds, 8, 1.62) == pytest.approx(0.01)
    with pytest.raises(ValueError):
        ladder.threshold(thresholds, 17)


def test_comparators_fire_on_their_own_side():
    assert comparators(0.1, 0.0864) == (1, 0)
    assert comparators(-0.1, 0.0864) == (0, 1)
    assert comparators(0.05, 0.0864) == (0, 0)
    assert comparators(0.09, 0.0864, offset_high=0.005) == (0, 0)
    assert comparators(-0.09, 0.0864, offset_low=-0.005) == (0, 1)


@pytest.mark.parametrize("code1, code2", itertools.product(range(4), repeat=2))
def test_decision_table(code1, code2):
    expected = {(0b10, 0b01): 0b10, (0b01, 0b10): 0b01}.get((code1, code2), 0b00)
    assert decide(code1, code2) == (expected, int(0b11 in (code1, code2)))


def test_decision_rejects_wider_codes():
    with pytest.raises(ValueError):
        decide(4, 0)


@pytest.mark.parametrize("offset_ff", [x / 10 for x in range(-30, 31)])
def test_offset_never_flips_a_class(offset_ff):
    channel = Channel(ideal_params())
    for delta, right in ((2.0, 0b10), (-2.0, 0b01)):
        code, err, _, _ = channel.double_read(58 + max(delta, 0), 58 + max(-delta, 0), offset_ff=offset_ff)
        assert code in (right, 0b00) and not err


def test_small_offset_keeps_the_class_and_large_one_turns_it_equal():
    channel = Channel(ideal_params())
    assert channel.double_read(60, 58, offset_ff=0.5)[0] == 0b10
    assert channel.double_read(60, 58, offset_ff=1.5)[0] == 0b00


def selftest_codes(channel, c_a_ff=0.0, c_b_ff=0.0):
    """Code of each injection pattern (inj1 inj0) in test mode, as the self-test reads them."""
    codes = {}
    for inj in range(4):
        codes[inj] = channel.double_read(c_a_ff, c_b_ff, inj_rx=bool(inj & 1), inj_rxd=bool(inj & 2))[0]
    return codes


def test_injection_codes():
    assert selftest_codes(Channel(ideal_params())) == {0b00: 0b00, 0b01: 0b10, 0b10: 0b01, 0b11: 0b00}


def test_open_injection_path_reads_equal():
    channel = Channel(ideal_params(), rx_inject_open=True)
    assert channel.double_read(0, 0, inj_rx=True)[0] == 0b00


def test_plates_follow_their_tx_output():
    # 9.2 fF stepped by 2 fF VDD / 9.2 fF: the 0.1728 V of a 2 fF pair, plate B on the dummy line
    channel = Channel(ideal_params())
    assert channel.output(0, 0, integrations=8, polarity=0, inj_rx=True) == pytest.approx(0.1728, rel=1e-9)
    assert channel.output(0, 0, integrations=8, polarity=1, inj_rx=True) == pytest.approx(-0.1728, rel=1e-9)
    assert channel.output(0, 0, integrations=8, polarity=0, inj_rxd=True) == pytest.approx(-0.1728, rel=1e-9)
    assert channel.output(0, 0, integrations=8, polarity=1, inj_rxd=True) == pytest.approx(0.1728, rel=1e-9)


def test_rows_at_rest_move_no_plate():
    channel = Channel(ideal_params())
    assert channel.output(0, 0, integrations=8, polarity=0, tx_en=False, inj_rx=True, inj_rxd=True) == 0.0
    assert channel.double_read(60, 58, tx_en=False, inj_rx=True)[0] == 0b00


@pytest.mark.parametrize("fault, codes", [
    ({"tx_a_fault": "stuck"}, {0b00: 0b00, 0b01: 0b00, 0b10: 0b01, 0b11: 0b01}),
    ({"tx_a_fault": "inverted"}, {0b00: 0b00, 0b01: 0b01, 0b10: 0b01, 0b11: 0b01}),
    ({"tx_b_fault": "stuck"}, {0b00: 0b00, 0b01: 0b10, 0b10: 0b00, 0b11: 0b10}),
    ({"tx_b_fault": "inverted"}, {0b00: 0b00, 0b01: 0b10, 0b10: 0b10, 0b11: 0b10}),
])
def test_tx_fault_moves_its_plate(fault, codes):
    assert selftest_codes(Channel(ideal_params(), **fault)) == codes


@pytest.mark.parametrize("fault, step", [("stuck", 0.0), ("inverted", -1.0)])
def test_tx_fault_on_the_plates_output(fault, step):
    healthy = Channel(ideal_params())
    for output, plate in (("tx_a_fault", "inj_rx"), ("tx_b_fault", "inj_rxd")):
        channel = Channel(ideal_params(), **{output: fault})
        for polarity in (0, 1):
            want = step * healthy.output(0, 0, integrations=8, polarity=polarity, **{plate: True})
            got = channel.output(0, 0, integrations=8, polarity=polarity, **{plate: True})
            assert got == pytest.approx(want, abs=1e-12)


def test_tx_a_stuck_reads_valley_on_the_baseline():
    # row B alone steps 58 fF into the line
    channel = Channel(ideal_params(), tx_a_fault="stuck")
    assert channel.output(58, 58, integrations=1, polarity=0) == pytest.approx(-1.62 * 58 / 150, rel=1e-9)
    for delta in (-2, 0, 2):
        assert channel.double_read(58 + max(delta, 0), 58 + max(-delta, 0))[0] == 0b01


def test_tx_fault_is_checked():
    with pytest.raises(ValueError):
        Channel(ideal_params(), tx_a_fault="open")
    with pytest.raises(ValueError):
        Channel(ideal_params(), tx_b_fault=True)


def test_stuck_comparator():
    channel = Channel(ideal_params(), stuck_h=1)
    assert channel.read(58, 58, integrations=8, tap=8, polarity=0) == (1, 0)
    code, err, _, _ = Channel(ideal_params(), stuck_h=1, stuck_l=1).double_read(58, 58)
    assert (code, err) == (0b00, 1)
    with pytest.raises(ValueError):
        Channel(ideal_params(), stuck_l=2)


def test_tap_sets_the_threshold():
    channel = Channel(ideal_params())
    assert channel.read(60, 58, integrations=8, tap=8, polarity=0) == (1, 0)
    assert channel.read(60, 58, integrations=8, tap=16, polarity=0) == (0, 0)


def test_row_steps():
    assert charge.row_step("a", 1.8, 0) == 1.8
    assert charge.row_step("b", 1.8, 0) == -1.8
    assert charge.row_step("a", 1.8, 1) == -1.8
    assert charge.row_step("b", 1.8, 1) == 1.8
    assert charge.row_step("a", 1.8, 0, tx_en=False) == 0.0
    assert charge.row_step("b", 1.8, 1, fault="stuck") == 0.0
    assert charge.row_step("a", 1.8, 0, fault="inverted") == -1.8
    assert charge.row_step("b", 1.8, 0, fault="inverted") == 1.8
    for bad in ({"row": "c"}, {"polarity": 2}, {"fault": "open"}):
        arguments = {"row": "a", "vdd": 1.8, "polarity": 0, **bad}
        with pytest.raises(ValueError):
            charge.row_step(**arguments)


def test_tx_charge_signs():
    assert charge.tx_charge(3e-15, 1e-15, 1.8, -1.8) == pytest.approx(3.6e-15)
    assert charge.tx_charge(3e-15, 1e-15, -1.8, 1.8) == pytest.approx(-3.6e-15)
    assert charge.tx_charge(3e-15, 1e-15, 0.0, -1.8) == pytest.approx(-1.8e-15)


def test_params_are_frozen():
    with pytest.raises(dataclasses.FrozenInstanceError):
        ideal_params().vdd = 1.8
