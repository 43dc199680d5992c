import pytest

from conftest import CASES, ROOT, run_deck
from model import bench

READ = CASES / "model_read_known.sp"
HOLD = CASES / "model_hold_known.sp"
REFERENCES = CASES / "model_references_known.sp"


def test_read_known_answer(tmp_path):
    assert run_deck(READ, tmp_path)["first_read_mv"] == pytest.approx(150.0, abs=0.01)


def test_read_sign_follows_the_outputs(tmp_path):
    assert run_deck(READ, tmp_path, {"vdiff": "-40m"})["first_read_mv"] == pytest.approx(-40.0, abs=0.01)


def test_read_short_run_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_deck(READ, tmp_path, {"tstop": "7.9u"})


def test_hold_known_answer(tmp_path):
    figures = run_deck(HOLD, tmp_path)
    assert figures["hold_step_vd_mv"] == pytest.approx(200.0, abs=0.1)
    assert figures["hold_step_vs_uv"] == pytest.approx(2000.0, abs=5)
    assert figures["hold_phi2_vs_uv"] == pytest.approx(2500.0, abs=5)
    assert figures["hold_step_vm_uv"] == pytest.approx(800.0, abs=5)
    assert figures["hold_q_cm_fc"] == pytest.approx(5.0, rel=0.02)
    assert figures["hold_high_mv"] == pytest.approx(1500.0, abs=1)
    assert figures["hold_low_mv"] == pytest.approx(-1200.0, abs=1)


def test_hold_step_sign(tmp_path):
    figures = run_deck(HOLD, tmp_path, {"vstep": "-100m"})
    assert figures["hold_step_vd_mv"] == pytest.approx(-100.0, abs=0.1)


def test_hold_short_run_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_deck(HOLD, tmp_path, {"tstop": "3.8u"})


def test_references_known_answer(tmp_path):
    figures = run_deck(REFERENCES, tmp_path)
    for tap in range(1, 17):
        assert figures[f"ladder_mv_tap{tap}"] == pytest.approx(12.0 * tap, abs=1e-3)
    assert figures["ladder_inject_mv"] == pytest.approx(390.0, abs=1e-3)
    assert figures["ladder_vcm_mv"] == pytest.approx(900.0, abs=1e-3)
    # bisection over 50 mV in 8 steps: 0.2 mV
    assert figures["compare_h_mv"] == pytest.approx(3.0, abs=0.2)
    assert figures["compare_l_mv"] == pytest.approx(-2.0, abs=0.2)


def test_references_offsets_swapped(tmp_path):
    figures = run_deck(REFERENCES, tmp_path, {"offset_h": "-2m", "offset_l": "3m"})
    assert figures["compare_h_mv"] == pytest.approx(-2.0, abs=0.2)
    assert figures["compare_l_mv"] == pytest.approx(3.0, abs=0.2)


def test_references_offset_out_of_range_prints_nothing(tmp_path):
    figures = run_deck(REFERENCES, tmp_path, {"offset_h": "30m"})
    assert "compare_h_mv" not in figures
    assert figures["compare_l_mv"] == pytest.approx(-2.0, abs=0.2)


# The model's two-read deck, its analog blocks replaced by a stub: a 1 V step at 1 us couples
# onto outp through cpa and onto outn through cpb, each against 100 fF, so a read is
# 1000 (c_a / (c_a + 100f) - c_b / (c_b + 100f)) mV

STUB = """* stub of the channel for the two-read deck
vstep s 0 pwl(0 0 1u 0 1.01u 1)
cpa s outp {c_a}
cl1 outp 0 100f
rl1 outp 0 1e12
cpb s outn {c_b}
cl2 outn 0 100f
rl2 outn 0 1e12
vcmpclk cmpclk 0 pwl(0 0 8.0u 0 8.002u 1.62)
"""
PAIR = ROOT / "benches" / "model_read.sp"
INCLUDES = (".include $SIGNOFF_HEADER\n", ".include $SIGNOFF_NETLIST\n",
            ".include $ROOT/spice/rdo_channel.spice\n", ".include $ROOT/benches/analog_read.inc\n")


def pair_deck(tmp_path, pixels):
    text = PAIR.read_text()
    for line in INCLUDES:
        assert line in text
        text = text.replace(line, "")
    title, rest = text.split("\n", 1)
    params = "".join(f".param {name}={value}\n" for name, value in pixels.items())
    deck = tmp_path / "pair.sp"
    deck.write_text(title + "\n" + params + STUB + rest.replace("$ROOT/", f"{ROOT}/"))
    return deck


def test_read_pair_known_answers(tmp_path):
    deck = pair_deck(tmp_path, {"c_a": "100f", "c_b": "1e-18", "c_a2": "1e-18", "c_b2": "300f"})
    figures = run_deck(deck, tmp_path)
    assert figures["first_read_mv"] == pytest.approx(500.0, abs=0.5)
    assert figures["second_read_mv"] == pytest.approx(-750.0, abs=0.5)
    assert figures["second_read_8_mv"] == pytest.approx(-750.0, abs=0.5)


def test_read_pair_without_second_pixels_fails(tmp_path):
    deck = pair_deck(tmp_path, {"c_a": "100f", "c_b": "1e-18"})
    with pytest.raises(RuntimeError):
        run_deck(deck, tmp_path)


class PairRunner:
    """Stands in for model.spice.Runner: keeps the deck's parameters and prints two reads."""

    def run_deck(self, name, deck, names, params):
        self.params = params
        return {figure: (1.0 if figure.startswith("first_") else -2.0) + (0.5 if "decide" in figure else 0.0)
                for figure in names}


def test_read_pair_splits_the_reads():
    runner = PairRunner()
    first, second = bench.read_pair(runner, "pair", (58.0, 60.0), (0.0, 0.0), clocks=8)
    assert runner.params["c_a"] == "58f" and runner.params["c_b"] == "60f"
    assert runner.params["c_a2"] == "0.001f" and runner.params["c_b2"] == "0.001f"
    assert set(first) == set(bench.read_names(8)) == set(second)
    assert first["read_mv"] == 1.0 and second["read_3_mv"] == -2.0 and second["decide_mv"] == -1.5


def test_read_pair_missing_figure_fails():
    class Short(PairRunner):
        def run_deck(self, name, deck, names, params):
            figures = super().run_deck(name, deck, names, params)
            del figures["second_read_4_mv"]
            return figures

    with pytest.raises(KeyError):
        bench.read_pair(Short(), "pair", (0.0, 0.0), (58.0, 58.0))
