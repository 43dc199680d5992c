"""Bench model: the model against the channel's transistors after 8 integrations at 2 fF on 58 fF."""

import dataclasses
import json

from . import bench, integrator
from .channel import Channel
from .characterise import characterise, work_folder
from .charge import FEMTO
from .spice import Runner

BASE_FF = 58.0
DELTA_FF = 2.0
INTEGRATIONS = 8


def main():
    runner = Runner(work_folder(None))
    params = characterise(runner=runner)
    # kept for make model-sweeps, which reads the corner's parameters from this run
    (runner.workdir / "params.json").write_text(json.dumps(dataclasses.asdict(params), indent=1))

    # transistors: the read itself, and the zero-difference read that gives the model its offset
    read, zero = bench.read_pair(runner, "model_read", (BASE_FF + DELTA_FF, BASE_FF), (BASE_FF, BASE_FF),
                                 clocks=INTEGRATIONS)
    offset_ff = bench.offset_ff(zero["read_mv"] * 1e-3, params, INTEGRATIONS)

    channel = Channel(params)
    model = channel.output(BASE_FF + DELTA_FF, BASE_FF, integrations=INTEGRATIONS, polarity=0, offset_ff=offset_ff)
    signal = channel.output(BASE_FF + DELTA_FF, BASE_FF, integrations=INTEGRATIONS, polarity=0)
    ideal = integrator.ideal_output(DELTA_FF * FEMTO, params.vdd, params.c_int, INTEGRATIONS)
    transistors = read["read_mv"] * 1e-3
    if transistors == 0:
        raise ValueError("the transistors' read is exactly 0 V")

    bench.report({
        "agreement_pct": abs(model - transistors) / abs(transistors) * 100,
        "gain_pct": signal / ideal * 100,
        "model_mv": model * 1e3,
        "transistor_mv": transistors * 1e3,
        "offset_58_ff": offset_ff,
        "cint_ff": params.c_int / FEMTO,
        "feedback_ff": params.c_feedback / FEMTO,
        "cpu_s": runner.cpu_seconds,
    })


if __name__ == "__main__":
    bench.run(main)
