"""make model-sweeps: transfer curve, RX parasitic sweep and mismatch yields on the model, and the
yield against the integration count N at the corners of --nint-corners.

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

from . import bench, noise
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
LINE_FIGURES = ["offset_0_step_mv", "offset_0_clock_mv", "offset_58_step_mv", "offset_58_clock_mv"]
NINT_RANGE = range(1, 17)
NOISE_FIGURES = ["hold_rx_uv", "int_rx_uv", "reset_out_uv", "reset_icm_uv", "reset_caz_uv", "reset_step_uv",
                 "input_ff"]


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


def offset_lines(corner):
    """Each mismatch run's offset line, a + b N in mV, as rows of (a0, b0, a58, b58)."""
    return np.array([[figures[name] for name in LINE_FIGURES]
                     for figures in (parse_figures((folder / "command.log").read_text(), LINE_FIGURES)
                                     for folder in folders("model_mismatch", corner))])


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


def model_yield(params, spread, samples, seed=1, integrations=INTEGRATIONS, lines=None):
    """Share of model samples that classify the six pairs right at N = integrations, offsets and
    noise drawn at random. With lines (rows of a0, b0, a58, b58 in mV, one for each mismatch run)
    each sample draws its offset line jointly from their mean and covariance and reads it at N;
    without, it draws the offsets at N = 8 from spread."""
    generator = np.random.default_rng(seed)
    if lines is not None:
        line_mean = lines.mean(axis=0)
        line_covariance = np.cov(lines, rowvar=False) if len(lines) > 1 else np.zeros((4, 4))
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
        if lines is None:
            offsets = {0.0: draw("offset_0_ff"), 58.0: draw("offset_58_ff")}
        else:
            step_0, clock_0, step_58, clock_58 = generator.multivariate_normal(line_mean, line_covariance)
            offsets = {base_ff: bench.offset_ff((step + clock * integrations) * 1e-3, params, integrations)
                       for base_ff, step, clock in ((0.0, step_0, clock_0), (58.0, step_58, clock_58))}
        ok = True
        for base_ff in BASELINES_FF:
            c_line = (121 + 2 * base_ff) * FEMTO + params.c_inject + params.c_rx_switch
            c_dummy = 121 * FEMTO + params.c_inject + params.c_rx_switch
            sigma_ff = noise.input_noise_ff(params, c_line, c_dummy, integrations)
            for delta_ff in DELTAS_FF:
                c_a, c_b = pixels(base_ff, delta_ff)
                codes = []
                for polarity in (0, 1):
                    offset = offsets[base_ff] + generator.normal(0.0, sigma_ff)
                    codes.append(raw_code(*channel.read(c_a, c_b, integrations=integrations, tap=integrations,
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
    parser.add_argument("--nint-corners", default="ss", help="corners of the yield against N")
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
            if corner in arguments.nint_corners.split():
                lines = offset_lines(corner)
                for name, column in zip(LINE_FIGURES, lines.T):
                    rows.append(["line", corner, "figure", name, "mean", float(column.mean()),
                                 "sigma", float(column.std(ddof=1)) if len(column) > 1 else 0.0, "runs", len(column)])
                for integrations in NINT_RANGE:
                    value = model_yield(params, spread, arguments.yield_samples, integrations=integrations, lines=lines)
                    rows.append(["yield_nint", corner, "nint", integrations, "model_samples", arguments.yield_samples,
                                 "mismatch_runs", len(lines), "yield", value])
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
