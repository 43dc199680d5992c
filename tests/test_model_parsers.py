import pytest

from model import bench, capacitors, netlist
from model.characterise import header_corner, side_figures
from model.spice import SimulationError, check_log, deck_text, parse_figures

from conftest import CASES


def mim(width, length):
    """Capacitance of a test MIM: 2 fF/um2 over (w + 0.15)(l + 0.15)."""
    return 2e-15 * (width + 0.15) * (length + 0.15)


def test_figures_known_answer():
    figures = parse_figures((CASES / "model_figures.log").read_text(), ["read_mv", "compare_l_mv", "ladder_mv_tap8"])
    assert figures == {"read_mv": 189.288, "compare_l_mv": -3.2226, "ladder_mv_tap8": 86.4527}


def test_figures_skip_measure_lines():
    with pytest.raises(SimulationError):
        parse_figures((CASES / "model_figures.log").read_text(), ["hold_vd_before"])


@pytest.mark.parametrize("text", ["read_mv = \n", "read_mv = 1.2.3\n", "read_mv = nan\n", "", "read_mv = 1\nread_mv = 2\n"])
def test_figures_missing_garbled_or_repeated_fail(text):
    with pytest.raises(SimulationError):
        parse_figures(text, ["read_mv"])


@pytest.mark.parametrize("line", ["Error: unknown subckt: xint", "doAnalyses: TRAN:  Timestep too small",
                                  "ERROR: fatal error in ngspice, exit(1)", "error: the run ends before its last window"])
def test_log_failures(line):
    with pytest.raises(SimulationError):
        check_log("read_mv = 1\n" + line + "\n")


def test_log_warnings_pass():
    check_log("Warning: Eta0 = -0.0286127 is negative.\nread_mv = 1\n")


def test_params_follow_the_title(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\nr1 a 0 1k\n.end\n")
    assert deck_text(deck, {"cp": "121f"}) == "* title\n.param cp=121f\nr1 a 0 1k\n.end\n"


@pytest.mark.parametrize("text, value", [("20f", 20e-15), ("1.99988e-14", 1.99988e-14), ("4.25", 4.25),
                                         ("2meg", 2e6), ("3pF", 3e-12), ("-1.5u", -1.5e-6)])
def test_numbers(text, value):
    assert netlist.parse_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["f20", "1..2", "", "abc"])
def test_garbled_numbers_fail(text):
    with pytest.raises(netlist.NetlistError):
        netlist.parse_number(text)


def core(schematic_text=None):
    schematic = netlist.subcircuits(schematic_text or (CASES / "model_core_schematic.spice").read_text())
    extracted = netlist.subcircuits((CASES / "model_core_extracted.spice").read_text())
    schematic_mims, _ = netlist.flatten(schematic, "rdo_integrator")
    extracted_mims, wiring = netlist.flatten(extracted, "rdo_integrator")
    table = {size: mim(*size) for size in netlist.geometries(schematic_mims, extracted_mims)}
    return netlist.CoreCapacitors(schematic_mims, extracted_mims, wiring, table), schematic_mims


def test_flatten_names_inner_nets_as_the_extraction():
    _, mims = core()
    assert {(m.top, m.bottom) for m in mims} == {("sump", "xicmfb_icm"), ("sumn", "xicmfb_icm"), ("sump", "outn"),
                                                  ("sumn", "outp"), ("gp", "sump")}


def test_feedback_is_the_schematics_cint_plus_the_layouts_additions():
    capacitances, _ = core()
    design = mim(8.5, 8.5)
    edge = 4 * mim(4.25, 4.25) - mim(8.5, 8.5)
    assert capacitances.design[("outn", "sump")] == pytest.approx(design)
    assert capacitances.layout_added("sump", "outn") == pytest.approx(edge + 11e-15)
    # the other side is drawn as one square: wiring only
    assert capacitances.layout_added("sumn", "outp") == pytest.approx(9e-15)
    c_int, feedback, rest, line = side_figures(capacitances, "sump", "outn", "outp", "rx")
    assert c_int == pytest.approx(design)
    assert feedback == pytest.approx(design + edge + 11e-15 - 3e-15)
    # Caz, the loop's capacitor, the opposite output, ground, and the other summing node twice
    assert rest == pytest.approx(mim(12, 12) + mim(10, 10) + 3e-15 + 25e-15 + 2 * 30e-15)
    assert line == pytest.approx(4e-15)


def test_resized_schematic_cint_moves_only_the_design_part():
    text = (CASES / "model_core_schematic.spice").read_text().replace("W=8.5 L=8.5", "W=7.5 L=7.5")
    capacitances, _ = core(text)
    assert capacitances.design[("outn", "sump")] == pytest.approx(mim(7.5, 7.5))
    assert capacitances.layout_added("sump", "outn") == pytest.approx(4 * mim(4.25, 4.25) - mim(8.5, 8.5) + 11e-15)


def test_flatten_rejects_a_wrong_port_count():
    text = ".subckt cell a b\n.ends\n.subckt rdo_integrator a\nx1 a cell\n.ends\n"
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(netlist.subcircuits(text), "rdo_integrator")


def test_flatten_needs_the_cell():
    with pytest.raises(netlist.NetlistError):
        netlist.flatten({}, "rdo_integrator")


def test_capacitor_table():
    sizes = [(2.0, 2.0), (8.5, 8.5)]
    table = capacitors.table(sizes, {"mim0_af": 9245.0, "mim1_af": 149645.0})
    assert table[(2.0, 2.0)] == pytest.approx(9.245e-15)
    assert table[(8.5, 8.5)] == pytest.approx(149.645e-15)
    with pytest.raises(ValueError):
        capacitors.table(sizes, {"mim0_af": 0.0, "mim1_af": 1.0})
    assert capacitors.names(sizes) == ["mim0_af", "mim1_af"]


def test_header_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.option seed=3\n.temp -20\n.param vdd=1.62\n")
    assert header_corner(header) == (1.62, -20.0, "ss")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SimulationError):
        header_corner(header)
    header.write_text("* ss\n.temp -20\n")
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(SimulationError):
        header_corner(header)


def test_offset_referral():
    class Corner:
        c_int = 150e-15
        vdd = 1.8
    # 12 mV after 8 integrations of 1.8 V on 150 fF: 0.125 fF
    assert bench.offset_ff(0.012, Corner) == pytest.approx(0.125)
    assert bench.offset_ff(-0.006, Corner) == pytest.approx(-0.0625)
