"""make model-sweeps: transfer curve, RX parasitic sweep and mismatch yields on the model.

Each corner's parameters and offsets come from signoff's own runs of the model, model_mismatch and
noise benches (signoff sim), read from their run folders, so no check of signoff's is repeated.
"""

import argparse
import csv
import dataclasses
import datetime
import hashlib
import json
import subprocess
import sys

import numpy as np

from . import noise
from .channel import Channel
from .charge import FEMTO
from .decision import decide, raw_code
from .mismatch import BASELINES_FF, DELTAS_FF, INTEGRATIONS, TAP, expected, pixels
from .params import Params
from .spice import ROOT, SimulationError, parse_figures

CONFIG = "signoff/readout.toml"
LAYOUT = ROOT / "build" / "layout" / "rdo_integrator.gds"
RUNS = ROOT / "build" / "signoff"
MISMATCH_FIGURES = ["offset_0_ff", "offset_58_ff", "comparator_h_mv", "comparator_l_mv", "tap_error_pct"]
NOISE_FIGURES = ["hold_rx_uv", "int_rx_uv", "reset_out_uv", "reset_icm_uv", "input_ff"]


def signoff_sim(bench, corner, jobs, samples=None):
    command = ["signoff", "sim", "-j", str(jobs), CONFIG, bench, "--corner", corner]
    if samples:
        command += ["--samples", str(samples)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.strip().splitlines()[0] if result.stdout.strip() else f"{bench} {corner}: no output")
    return " ".join(command)


def layout_digest():
    return hashlib.sha1(LAYOUT.read_bytes()).hexdigest()[:12] if LAYOUT.is_file() else "none"


def folders(bench, corner):
    found = sorted((RUNS / f"readout.sim.{bench}" / "spec" / bench).glob(f"{corner}*"))
    if not found:
        raise SimulationError(f"no run folder of {bench} at {corner}")
    return found


def load_params(corner):
    data = json.loads((folders("model", corner)[0] / "params.json").read_text())
    data["thresholds"] = tuple(data["thresholds"])
    return Params(**data)


def noise_figures(corner):
    return parse_figures((folders("noise", corner)[0] / "run.log").read_text(), NOISE_FIGURES)


def mismatch_spread(corner):
    samples = [parse_figures((folder / "command.log").read_text(), MISMATCH_FIGURES)
               for folder in folders("model_mismatch", corner)]
    values = {name: np.array([sample[name] for sample in samples]) for name in MISMATCH_FIGURES}
    return {name: (float(v.mean()), float(v.std(ddof=1)) if len(v) > 1 else 0.0) for name, v in values.items()}, len(samples)


def transfer_rows(corner, channel):
    rows = []
    for base_ff in BASELINES_FF:
        for delta_ff in range(-60, 61):
            c_a, c_b = pixels(base_ff, float(delta_ff))
            vd = channel.output(c_a, c_b, integrations=INTEGRATIONS, polarity=0)
            rows.append(["transfer", corner, "base_ff", base_ff, "delta_ff", delta_ff, "vd_mv", vd * 1e3,
                         "threshold_mv", channel.params.threshold(TAP) * 1e3])
    return rows


def parasitic_rows(corner, channel):
    rows = []
    reference = channel.output(5, 0, integrations=INTEGRATIONS, polarity=0, cp_ff=121)
    for cp_ff in np.linspace(121, 484, 34):
        vd = channel.output(5, 0, integrations=INTEGRATIONS, polarity=0, cp_ff=float(cp_ff))
        rows.append(["parasitic", corner, "cp_ff", round(float(cp_ff), 1), "delta_ff", 5, "vd_mv", vd * 1e3,
                     "change_pct", (vd - reference) / reference * 100])
    return rows


def model_yield(params, spread, samples, seed=1):
    """Share of model samples that classify the six pairs right, offsets and noise drawn at random."""
    generator = np.random.default_rng(seed)
    right = 0
    for _ in range(samples):
        def draw(name):
            mean, sigma = spread[name]
            return generator.normal(mean, sigma)
        scale = 1 + draw("tap_error_pct") / 100
        sample = dataclasses.replace(
            params, thresholds=tuple(threshold * scale / (1 + params.tap_error(TAP)) for threshold in params.thresholds),
            offset_high=draw("comparator_h_mv") * 1e-3, offset_low=draw("comparator_l_mv") * 1e-3)
        channel = Channel(sample)
        offsets = {0.0: draw("offset_0_ff"), 58.0: draw("offset_58_ff")}
        ok = True
        for base_ff in BASELINES_FF:
            c_line = (121 + 2 * base_ff) * FEMTO + params.c_inject + params.c_rx_switch
            c_dummy = 121 * FEMTO + params.c_inject + params.c_rx_switch
            sigma_ff = noise.input_noise_ff(params, c_line, c_dummy, INTEGRATIONS)
            for delta_ff in DELTAS_FF:
                c_a, c_b = pixels(base_ff, delta_ff)
                codes = []
                for polarity in (0, 1):
                    offset = offsets[base_ff] + generator.normal(0.0, sigma_ff)
                    codes.append(raw_code(*channel.read(c_a, c_b, integrations=INTEGRATIONS, tap=TAP,
                                                        polarity=polarity, offset_ff=offset)))
                code, err = decide(*codes)
                ok = ok and code == expected(delta_ff) and not err
        right += ok
    return right / samples


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt ss ff")
    parser.add_argument("--mismatch-samples", type=int, default=20)
    parser.add_argument("--yield-samples", type=int, default=1000)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="doc/model/sweeps.csv")
    arguments = parser.parse_args()

    rows, runs = [], []
    layout = layout_digest()
    for corner in arguments.corners.split():
        try:
            runs.append(signoff_sim("model", corner, arguments.jobs))
            runs.append(signoff_sim("noise", corner, arguments.jobs))
            runs.append(signoff_sim("model_mismatch", corner, arguments.jobs, arguments.mismatch_samples))
            params = dataclasses.replace(load_params(corner), noise=noise_figures(corner))
            channel = Channel(params)
            rows += transfer_rows(corner, channel)
            rows += parasitic_rows(corner, channel)
            spread, count = mismatch_spread(corner)
            value = model_yield(params, spread, arguments.yield_samples)
            rows.append(["yield", corner, "model_samples", arguments.yield_samples, "mismatch_runs", count,
                         "yield", value, "", ""])
            for name, (mean, sigma) in spread.items():
                rows.append(["spread", corner, "figure", name, "mean", mean, "sigma", sigma, "runs", count])
            # signoff extracts the core afresh for each run, so a layout rebuilt meanwhile mixes two cores
            if layout_digest() != layout:
                raise SimulationError(f"the core's GDS changed during the runs (sha1 {layout} to {layout_digest()})")
        except Exception as error:
            rows.append(["failed", corner, "reason", str(error).replace("\n", " "), "", "", "", "", "", ""])

    out = ROOT / arguments.out
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as handle:
        handle.write("# Generated by make model-sweeps (python3 -m model.sweeps); do not edit.\n")
        handle.write(f"# Made {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC, core GDS sha1 {layout}, "
                     "from these runs:\n")
        for run in runs:
            handle.write(f"#   {run}\n")
        writer = csv.writer(handle)
        writer.writerow(["section", "corner", "key1", "value1", "key2", "value2", "key3", "value3", "key4", "value4"])
        writer.writerows(rows)
    failed = [row for row in rows if row[0] == "failed"]
    for row in failed:
        print(f"failed at {row[1]}: {row[3]}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
