"""Shared parts of the model's command benches."""

import sys
import traceback

from .charge import FEMTO
from .spice import ROOT

BENCHES = ROOT / "benches"


def array(c_a_ff, c_b_ff, cp_ff=121.0, cd_ff=121.0):
    """Array model parameters of a read. A pixel of 0 fF gets 1 aF, so no capacitor is empty."""
    def farads(value):
        return f"{max(value, 0.001):g}f"
    return {"cp": farads(cp_ff), "cd": farads(cd_ff), "ctx": "0.5p", "c_a": farads(c_a_ff), "c_b": farads(c_b_ff)}


def offset_ff(vd, params, integrations=8):
    """Output at zero difference referred to the input as the offset rows refer it."""
    return vd * params.c_int / (integrations * params.vdd) / FEMTO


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
