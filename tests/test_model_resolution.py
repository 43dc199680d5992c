import math

import numpy as np
import pytest

from conftest import CASES, run_deck
from model import bench, noise
from model.sweeps import model_yield
from test_model_equations import ideal_params

CLOCKS = CASES / "model_read_clocks_known.sp"




QUIET = {"tap_error_pct": (0.0, 0.0), "comparator_h_mv": (0.0, 0.0), "comparator_l_mv": (0.0, 0.0),
         "offset_0_ff": (0.0, 0.0), "offset_58_ff": (0.0, 0.0)}


def reads(step, clock, first=None, kick=0.0):
    figures = {f"read_{k}_mv": step + clock * k for k in range(9)}
    figures["decide_mv"] = figures["read_8_mv"] + kick
    if first is not None:
        figures["read_0_mv"] = first
    return figures


# Per-clock reads of the model's read deck

def first_read(figures):
    """The figures of the deck's read, named as bench.read_names names them."""
    return {name.removeprefix("first_"): value for name, value in figures.items() if name.startswith("first_")}


def test_reads_after_each_clock(tmp_path):
    figures = first_read(run_deck(CLOCKS, tmp_path))
    for k in range(9):
        assert figures[f"read_{k}_mv"] == pytest.approx(4.0 - 1.5 * k, abs=0.01)
    assert figures["read_mv"] == pytest.approx(figures["read_8_mv"], abs=1e-9)
    assert figures["decide_mv"] == pytest.approx(-10.0, abs=0.01)
    assert bench.offset_line(figures) == pytest.approx((2.0, -1.5), abs=0.01)


def test_reads_other_sign(tmp_path):
    figures = first_read(run_deck(CLOCKS, tmp_path, {"a": "-6m", "b": "2m", "kick": "3m"}))
    assert figures["read_1_mv"] == pytest.approx(-4.0, abs=0.01)
    assert figures["read_8_mv"] == pytest.approx(10.0, abs=0.01)
    assert figures["decide_mv"] == pytest.approx(13.0, abs=0.01)


def test_reads_without_decision_clock_fail(tmp_path):
    deck = tmp_path / "no_clock.sp"
    deck.write_text(CLOCKS.read_text().replace("vcmpclk cmpclk 0 pwl(0 0 8.0u 0 8.002u 1.62)", "vcmpclk cmpclk 0 0"))
    with pytest.raises(RuntimeError):
        run_deck(deck, tmp_path)


def test_reads_without_clock_period_fail(tmp_path):
    deck = tmp_path / "no_period.sp"
    deck.write_text(CLOCKS.read_text().replace(".csparam t_clock=0.5u\n", ""))
    with pytest.raises(RuntimeError):
        run_deck(deck, tmp_path)


# Offset line

def test_offset_line_known_answer():
    assert bench.offset_line(reads(-5.2, -0.9)) == pytest.approx((-5.2, -0.9), abs=1e-9)


def test_offset_line_leaves_out_the_read_before_the_first_clock():
    assert bench.offset_line(reads(3.0, 1.2, first=40.0)) == pytest.approx((3.0, 1.2), abs=1e-9)


@pytest.mark.parametrize("kick", [-2.4, 2.4])
def test_decision_kick_goes_into_the_step(kick):
    assert bench.offset_line(reads(-5.0, -1.0, kick=kick)) == pytest.approx((-5.0 + kick, -1.0), abs=1e-9)


def test_offset_line_missing_read_fails():
    figures = reads(1.0, 1.0)
    del figures["read_5_mv"]
    with pytest.raises(KeyError):
        bench.offset_line(figures)


# Yield against N

def lines(step_mv, clock_mv):
    return np.array([[step_mv, clock_mv, step_mv, clock_mv]] * 3)


def test_step_fails_short_reads_only():
    # -12 mV of step against 2 fF of signal: 2 N 1.62 / 150 V, and the threshold N 1.62 / 150 V
    params = ideal_params()
    yields = {n: model_yield(params, QUIET, 5, integrations=n, lines=lines(-12.0, 0.0)) for n in (1, 2, 4)}
    assert yields == {1: 0.0, 2: 1.0, 4: 1.0}


def test_clock_part_fails_every_count_alike():
    # -3 mV a clock is 0.28 fF at every N: the pairs still read right; -12 mV a clock is 1.1 fF
    params = ideal_params()
    assert model_yield(params, QUIET, 5, integrations=1, lines=lines(0.0, -3.0)) == 1.0
    assert model_yield(params, QUIET, 5, integrations=16, lines=lines(0.0, -3.0)) == 1.0
    assert model_yield(params, QUIET, 5, integrations=16, lines=lines(0.0, -12.0)) == 0.0


def test_step_of_either_sign():
    params = ideal_params()
    assert model_yield(params, QUIET, 5, integrations=1, lines=lines(12.0, 0.0)) == 0.0
    assert model_yield(params, QUIET, 5, integrations=1, lines=lines(5.0, 0.0)) == 1.0


def test_noise_shrinks_with_the_count():
    params = ideal_params(noise={"int_rx_uv": 350.0, "reset_icm_uv": 260.0, "reset_caz_uv": 146.0,
                                 "reset_step_uv": 550.0})
    short = noise.input_noise_ff(params, 250e-15, 130e-15, 1)
    long = noise.input_noise_ff(params, 250e-15, 130e-15, 16)
    assert short > 2 * long


def test_reset_sample_terms_add_in_full():
    params = ideal_params(noise={"int_rx_uv": 0.0, "reset_icm_uv": 0.0, "reset_caz_uv": 100.0,
                                 "reset_step_uv": 400.0}, temperature=-273.15)
    # 150 fF x 400 uV + 8 x 190 fF x 100 uV, over 8 x 1.62 V
    expected = (150e-15 * 400e-6 + 8 * 190e-15 * 100e-6) / (8 * 1.62) * 1e15
    assert noise.input_noise_ff(params, 250e-15, 130e-15, 8) == pytest.approx(expected, rel=1e-9)
