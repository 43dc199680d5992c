import math

import pytest

from conftest import CASES, run_deck

DECK = CASES / "noise_known.sp"
KT = 1.380649e-23 * 300.15
CRX = 2e-15 * (9.85 + 0.15) ** 2
CRXD = 2e-15 * (7.6 + 0.15) ** 2
CINT = 150e-15
# CF and CS at 2 fF/um2 over (w + 0.15)^2, and the 100 fF of wiring
CSUM = 2e-15 * ((10 + 0.15) ** 2 + (7 + 0.15) ** 2) + 100e-15


def reset_read(c_reset=25e-15, c_gate=300e-15, c_sum=600e-15, crx=CRX, crxd=CRXD, cint=CINT):
    """Output noise after 8 clocks from independent outputs, gates and summing nodes."""
    gate = 1 + CSUM / cint + 4 * (crx + crxd) / cint
    line = 4 * (crx + crxd) / cint
    return math.sqrt(2 * KT / c_reset + 2 * gate ** 2 * KT / c_gate + 2 * line ** 2 * KT / c_sum)


def expected(c_hold_rx=100e-15, c_int_rx=50e-15, c_hold_rxd=80e-15, c_int_rxd=40e-15,
             c_decide=200e-15, c_reset=25e-15, c_icm=400e-15, vdd=1.8, crx=CRX, crxd=CRXD, cint=CINT,
             c_gate=300e-15, c_sum=600e-15):
    """Input-referred noise in fF from the kT/C of each node, as the bench combines them."""
    q2_clock = crx ** 2 * (KT / c_hold_rx + KT / c_int_rx) + crxd ** 2 * (KT / c_hold_rxd + KT / c_int_rxd)
    q_reset = cint * reset_read(c_reset, c_gate, c_sum, crx, crxd, cint)
    q_icm = 8 * (crx - crxd) * math.sqrt(2 * KT / c_icm)
    q2_once = q_reset ** 2 + q_icm ** 2 + cint ** 2 * 2 * KT / c_decide
    return math.sqrt(8 * q2_clock + q2_once) / (8 * vdd) * 1e15


def test_known_answers(tmp_path):
    figures = run_deck(DECK, tmp_path)
    assert figures["hold_rx_uv"] == pytest.approx(math.sqrt(KT / 100e-15) * 1e6, rel=0.01)
    assert figures["int_rx_uv"] == pytest.approx(math.sqrt(KT / 50e-15) * 1e6, rel=0.01)
    assert figures["reset_out_uv"] == pytest.approx(math.sqrt(2 * KT / 25e-15) * 1e6, rel=0.01)
    assert figures["reset_icm_uv"] == pytest.approx(math.sqrt(2 * KT / 400e-15) * 1e6, rel=0.01)
    assert figures["reset_caz_uv"] == pytest.approx(math.sqrt(2 * KT / 300e-15 + 2 * KT / 600e-15) * 1e6, rel=0.01)
    step = math.sqrt(2 * KT / 25e-15 + 2 * (1 + CSUM / CINT) ** 2 * KT / 300e-15)
    assert figures["reset_step_uv"] == pytest.approx(step * 1e6, rel=0.01)
    assert figures["reset_read_uv"] == pytest.approx(reset_read() * 1e6, rel=0.01)
    assert figures["input_ff"] == pytest.approx(expected(), rel=0.01)


def test_configurations_in_the_other_order(tmp_path):
    params = {"c_hold_rx": "50f", "c_int_rx": "100f", "c_reset": "200f", "c_decide": "25f"}
    figures = run_deck(DECK, tmp_path, params)
    assert figures["hold_rx_uv"] == pytest.approx(math.sqrt(KT / 50e-15) * 1e6, rel=0.01)
    assert figures["int_rx_uv"] == pytest.approx(math.sqrt(KT / 100e-15) * 1e6, rel=0.01)
    assert figures["input_ff"] == pytest.approx(
        expected(c_hold_rx=50e-15, c_int_rx=100e-15, c_reset=200e-15, c_decide=25e-15), rel=0.01)


def test_supply_refers_the_charge(tmp_path):
    figures = run_deck(DECK, tmp_path, {"vdd": 0.9})
    assert figures["input_ff"] == pytest.approx(expected(vdd=0.9), rel=0.01)


def test_corner_capacitances_refer_the_charge(tmp_path):
    # Cint and the lines as at a cap-high corner: the charge follows the nodes, not fixed values
    figures = run_deck(DECK, tmp_path, {"crx_ff": 228, "crxd_ff": 137, "cint_ff": 171})
    assert figures["input_ff"] == pytest.approx(expected(crx=228e-15, crxd=137e-15, cint=171e-15), rel=0.01)


def test_missing_node_fails(tmp_path):
    deck = tmp_path / "missing.sp"
    deck.write_text(DECK.read_text().replace("rrxd rxd 0 100k\ncrxd rxd 0", "rrxd rxe 0 100k\ncrxd rxe 0"))
    with pytest.raises(RuntimeError):
        run_deck(deck, tmp_path)


def test_common_mode_sample_is_referred_through_the_lines(tmp_path):
    # The loop's sample counts through crx - crxd, so a smaller store raises the figure
    figures = run_deck(DECK, tmp_path, {"c_icm": "100f"})
    assert figures["reset_icm_uv"] == pytest.approx(math.sqrt(2 * KT / 100e-15) * 1e6, rel=0.01)
    assert figures["input_ff"] == pytest.approx(expected(c_icm=100e-15), rel=0.01)


def test_gate_and_summing_node_samples_in_the_other_order(tmp_path):
    # Gates small and summing nodes large, then the reverse: the lines weigh each one differently
    for c_gate, c_sum in ((100e-15, 900e-15), (900e-15, 100e-15)):
        figures = run_deck(DECK, tmp_path, {"c_gate": f"{c_gate * 1e15:g}f", "c_sum": f"{c_sum * 1e15:g}f"})
        assert figures["reset_read_uv"] == pytest.approx(reset_read(c_gate=c_gate, c_sum=c_sum) * 1e6, rel=0.01)
        assert figures["input_ff"] == pytest.approx(expected(c_gate=c_gate, c_sum=c_sum), rel=0.01)


def test_missing_gate_fails(tmp_path):
    deck = tmp_path / "missing_gate.sp"
    deck.write_text(DECK.read_text().replace("rgn gn 0 100k\ncgn gn 0", "rgn gx 0 100k\ncgn gx 0"))
    with pytest.raises(RuntimeError):
        run_deck(deck, tmp_path)


def test_summing_nodes_following_the_gates(tmp_path):
    # sump = gp / 2: Caz keeps half the gate's sample, so the lines' term partly cancels the gate's
    figures = run_deck(CASES / "noise_reset_correlated_known.sp", tmp_path)
    gate = math.sqrt(2 * KT / 300e-15)
    assert figures["reset_caz_uv"] == pytest.approx(gate / 2 * 1e6, rel=0.01)
    line = 4 * (CRX + CRXD) / CINT
    read = math.sqrt(2 * KT / 25e-15 + ((1 + CSUM / CINT + line / 2) * gate) ** 2)
    assert figures["reset_read_uv"] == pytest.approx(read * 1e6, rel=0.01)
