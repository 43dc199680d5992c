"""Block simulations at the signoff corner, and the model parameters taken from them."""

import os
import re
from pathlib import Path

from . import capacitors, netlist
from .params import Params
from .spice import ROOT, Runner, SimulationError

BENCHES = ROOT / "benches"
SCHEMATIC = ROOT / "build" / "netlist" / "rdo_integrator.spice"
CORE = "rdo_integrator"
INJECT = "rdo_inject"

# Line loads of the hold run: the agreement read's lines, 2 fF on the 58 fF baseline
HOLD_LINES = {"cp": "121f", "cd": "121f", "ctx": "0.5p", "c_a": "60f", "c_b": "58f"}

REFERENCE_FIGURES = ([f"ladder_mv_tap{tap}" for tap in range(1, 17)]
                     + ["ladder_inject_mv", "ladder_vcm_mv", "compare_h_mv", "compare_l_mv"])
HOLD_FIGURES = ["hold_step_vd_mv", "hold_step_vs_uv", "hold_phi2_vs_uv", "hold_step_vm_uv",
                "hold_q_cm_fc", "hold_high_mv", "hold_low_mv"]


HEADER_VDD = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
HEADER_TEMP = re.compile(r"^\.temp\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def header_corner(header):
    """Supply, temperature and name of the corner that the decks simulate, from signoff's header.

    The header is read rather than SIGNOFF_VDD and SIGNOFF_TEMP, which a bench with no_corners
    does not get; where those are set they must agree.
    """
    text = Path(header).read_text()
    supply, temperature = HEADER_VDD.search(text), HEADER_TEMP.search(text)
    if not supply or not temperature:
        raise SimulationError(f"{header} sets no vdd or no temperature")
    vdd, temp = float(supply.group(1)), float(temperature.group(1))
    for name, value in (("SIGNOFF_VDD", vdd), ("SIGNOFF_TEMP", temp)):
        if os.environ.get(name) and abs(float(os.environ[name]) - value) > 1e-9:
            raise SimulationError(f"{name}={os.environ[name]} but the header simulates {value}")
    first = text.splitlines()[0].lstrip("* ").split()
    corner = os.environ.get("SIGNOFF_CORNER") or (first[0].rstrip(",") if first else "")
    if not corner:
        raise SimulationError(f"no corner name in {header}")
    return vdd, temp, corner


def work_folder(workdir):
    folder = workdir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SimulationError("no work folder: give workdir or run through signoff (SIGNOFF_DIR)")
    return Path(folder)


def read_netlists():
    """The schematic's and the signoff netlist's capacitors of the core, and the injection MIM."""
    if not SCHEMATIC.is_file():
        raise SimulationError(f"no schematic netlist {SCHEMATIC} (make all)")
    schematic_cells = netlist.subcircuits(SCHEMATIC.read_text())
    schematic_mims, _ = netlist.flatten(schematic_cells, CORE)

    signoff_cells = netlist.subcircuits(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    for cell in (CORE, INJECT):
        if cell not in signoff_cells:
            raise SimulationError(f"the signoff netlist holds no {cell}")
    extracted_mims, wiring = netlist.flatten(signoff_cells, CORE)
    inject_mims, _ = netlist.flatten(signoff_cells, INJECT)
    inject_rx = [mim for mim in inject_mims if "rx" in (mim.top, mim.bottom)]
    if len(inject_rx) != 1:
        raise SimulationError(f"expected one injection MIM on rx, found {len(inject_rx)}")
    return schematic_mims, extracted_mims, wiring, inject_rx[0]


def side_figures(core, summing, output, other_output, line):
    """Feedback capacitance, its schematic part, and the summing node's other capacitance."""
    design = core.design[netlist.pair(summing, output)]
    feedback = core.between(summing, output) - core.between(summing, other_output)
    rest = sum(core.between(summing, net) for net in core.neighbours(summing) if net not in (output, line))
    other_summing = "sumn" if summing == "sump" else "sump"
    rest += core.between(summing, other_summing)
    line_wiring = sum(core.between(line, net) for net in core.neighbours(line) if net != summing)
    return design, feedback, rest, line_wiring


def characterise(workdir=None, *, runner=None):
    """Run the block simulations at the signoff corner and return the model's parameters.

    Work files go in workdir, else in $SIGNOFF_DIR. A caller's runner keeps the CPU time of all
    its runs. Raises SimulationError on any failed run or unread figure. The noise terms are left
    empty; make model-sweeps fills them from the noise bench's runs.
    """
    runner = runner or Runner(work_folder(workdir))
    vdd, temperature, corner = header_corner(runner.environment["SIGNOFF_HEADER"])
    sources = {}

    # capacitors
    schematic_mims, extracted_mims, wiring, inject = read_netlists()
    sizes = netlist.geometries(schematic_mims, extracted_mims, [inject])
    figures = runner.run("model_mim", capacitors.deck(sizes), capacitors.names(sizes))
    table = capacitors.table(sizes, figures)
    core = netlist.CoreCapacitors(schematic_mims, extracted_mims, wiring, table)
    sides = [side_figures(core, "sump", "outn", "outp", "rx"), side_figures(core, "sumn", "outp", "outn", "rxd")]
    c_int = sum(side[0] for side in sides) / 2
    c_feedback = sum(side[1] for side in sides) / 2
    if not c_int > 0:
        raise SimulationError("no Cint between the summing nodes and the outputs in the schematic")
    sources.update(c_int="schematic netlist, model_mim", c_int_layout="signoff netlist, model_mim",
                   c_summing="schematic and signoff netlists, model_mim")

    # ladder and comparators
    references = runner.run_deck("model_references", BENCHES / "model_references.sp", REFERENCE_FIGURES)
    thresholds = tuple(references[f"ladder_mv_tap{tap}"] * 1e-3 for tap in range(1, 17))
    sources.update(thresholds="model_references", v_inject="model_references",
                   offset_high="model_references", offset_low="model_references")

    # integrator held in phi2
    hold = runner.run_deck("model_hold", BENCHES / "model_hold.sp", HOLD_FIGURES, HOLD_LINES)
    if hold["hold_step_vs_uv"] <= 0 or hold["hold_phi2_vs_uv"] <= 0 or hold["hold_q_cm_fc"] <= 0:
        raise SimulationError("the hold run's steps moved the summing nodes the wrong way")
    sources.update(gain_phi2="model_hold", gain_settled="model_hold", icm_residual="model_hold",
                   swing_high="model_hold", swing_low="model_hold")

    params = Params(
        corner=corner,
        vdd=vdd,
        temperature=temperature,
        c_int=c_int,
        c_int_layout=c_feedback - c_int,
        c_summing=sum(side[2] for side in sides) / 2,
        c_inject=table[(inject.width, inject.length)] * inject.copies,
        v_inject=references["ladder_inject_mv"] * 1e-3,
        c_rx_switch=sum(side[3] for side in sides) / 2,
        gain_phi2=hold["hold_step_vd_mv"] * 1e3 / hold["hold_phi2_vs_uv"],
        gain_settled=hold["hold_step_vd_mv"] * 1e3 / hold["hold_step_vs_uv"],
        icm_residual=hold["hold_step_vm_uv"] * 1e-6 / (hold["hold_q_cm_fc"] * 1e-15),
        swing_high=hold["hold_high_mv"] * 1e-3,
        swing_low=hold["hold_low_mv"] * 1e-3,
        thresholds=thresholds,
        offset_high=references["compare_h_mv"] * 1e-3,
        offset_low=references["compare_l_mv"] * 1e-3,
        sources=sources,
    )
    return params
