"""Shared parts of the model's command benches."""

import sys
import traceback

import numpy as np

from .charge import FEMTO
from .spice import ROOT

BENCHES = ROOT / "benches"


def array(c_a_ff, c_b_ff, cp_ff=121.0, cd_ff=121.0):
    """Array model parameters of a read. A pixel of 0 fF gets 1 aF, so no capacitor is empty."""
    def farads(value):
        return f"{max(value, 0.001):g}f"
    return {"cp": farads(cp_ff), "cd": farads(cd_ff), "ctx": "0.5p", "c_a": farads(c_a_ff), "c_b": farads(c_b_ff)}


def read_pair(runner, name, first, second, clocks=8):
    """Two reads of benches/model_read.sp in one run, first and second each a pixel pair
    (c_a, c_b) in fF. Returns each read's figures (read_names) under their plain names."""
    params = array(*first)
    other = array(*second)
    params.update(c_a2=other["c_a"], c_b2=other["c_b"])
    reads = ("first", "second")
    names = [f"{read}_{figure}" for read in reads for figure in read_names(clocks)]
    figures = runner.run_deck(name, BENCHES / "model_read.sp", names, params)
    return tuple({figure: figures[f"{read}_{figure}"] for figure in read_names(clocks)} for read in reads)


def offset_ff(vd, params, integrations=8):
    """Output at zero difference referred to the input as the offset rows refer it."""
    return vd * params.c_int / (integrations * params.vdd) / FEMTO


def read_names(clocks=8):
    """Figures of a read deck: the output before the decision, after each clock from 0 to N and at
    the decision clock's edge."""
    return ["read_mv"] + [f"read_{k}_mv" for k in range(clocks + 1)] + ["decide_mv"]


def offset_line(figures, clocks=8):
    """Step a and slope b (mV) of a zero-difference read, the output a + b N at the decision clock
    after N clocks. The line is fitted to the outputs after 1 to N clocks, and the kick of the
    decision clock's edge, which comes once in every read, goes into the step. The output before
    the first clock is left out: the first phi2 moves it by a fixed amount that belongs to the step."""
    counts = np.arange(1, clocks + 1)
    outputs = np.array([figures[f"read_{k}_mv"] for k in counts])
    slope, step = np.polyfit(counts, outputs, 1)
    kick = figures["decide_mv"] - figures[f"read_{clocks}_mv"]
    return float(step + kick), float(slope)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def run(main):
    """Run a bench's main; any failure prints its cause and exits 1, so signoff fails the row."""
    try:
        main()
    except Exception:
        traceback.print_exc()
        sys.exit(1)
