"""Bench model_mismatch: one mismatch sample's offsets on transistors, classified by the model.

Each block run draws its own mismatch from the sample's seed. The blocks' mismatches are
independent, so a sample made of the runs' draws is a sample of the channel.
"""

from . import bench
from .channel import Channel
from .characterise import characterise, work_folder
from .decision import EQUAL, RIDGE, VALLEY
from .spice import Runner

BASELINES_FF = (0.0, 58.0)
DELTAS_FF = (-2.0, 0.0, 2.0)
INTEGRATIONS = 8
TAP = 8


def expected(delta_ff):
    return RIDGE if delta_ff > 0 else VALLEY if delta_ff < 0 else EQUAL


def pixels(base_ff, delta_ff):
    return base_ff + max(delta_ff, 0.0), base_ff + max(-delta_ff, 0.0)


def classify(channel, offsets_ff):
    """1 when every pair of the classify rows reads its class over both reads, with no err."""
    right = True
    for base_ff in BASELINES_FF:
        for delta_ff in DELTAS_FF:
            c_a, c_b = pixels(base_ff, delta_ff)
            code, err, _, _ = channel.double_read(c_a, c_b, integrations=INTEGRATIONS, tap=TAP,
                                                  offset_ff=offsets_ff[base_ff])
            right = right and code == expected(delta_ff) and not err
    return int(right)


def main():
    runner = Runner(work_folder(None))
    params = characterise(runner=runner)

    # zero-difference reads with the offset bench's own stimulus, so the offsets are the offset rows'
    # both baselines in one run, so that they read the same devices
    offsets, lines = {}, {}
    reads = bench.read_pair(runner, "model_read_zero", *((base_ff, base_ff) for base_ff in BASELINES_FF),
                            clocks=INTEGRATIONS)
    for base_ff, figures in zip(BASELINES_FF, reads):
        offsets[base_ff] = bench.offset_ff(figures["read_mv"] * 1e-3, params, INTEGRATIONS)
        lines[base_ff] = bench.offset_line(figures, INTEGRATIONS)

    bench.report({
        "correct": classify(Channel(params), offsets),
        "offset_0_ff": offsets[0.0],
        "offset_58_ff": offsets[58.0],
        "offset_0_step_mv": lines[0.0][0],
        "offset_0_clock_mv": lines[0.0][1],
        "offset_58_step_mv": lines[58.0][0],
        "offset_58_clock_mv": lines[58.0][1],
        "comparator_h_mv": params.offset_high * 1e3,
        "comparator_l_mv": params.offset_low * 1e3,
        "tap_error_pct": params.tap_error(TAP) * 100,
        "cpu_s": runner.cpu_seconds,
    })


if __name__ == "__main__":
    bench.run(main)
