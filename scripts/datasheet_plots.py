#!/usr/bin/env python3
"""Main curves of doc/datasheet.md: transfer, RX parasitic, offset spread and the double read."""

import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from datasheet import CORNERS, ROOT, DatasheetError, corner_of, read_values  # noqa: E402

FIGURE_LINE = re.compile(r"^([a-z_][a-z_0-9]*) = (\S+)\s*$")
SWEEPS_HEADER = ["section", "corner", "key1", "value1", "key2", "value2", "key3", "value3", "key4", "value4"]
COLOURS = {"tt": "#1f5fa8", "ss": "#c0392b", "ff": "#2e8b57"}
MAKE_SWEEPS = "make model-sweeps"
WAVE_RUN = "tt base_ff=0 delta_ff=2"
PLOTS = {"transfer": "datasheet_transfer.png", "parasitic": "datasheet_parasitic.png",
         "offset": "datasheet_offset.png", "timing": "datasheet_timing.png"}
WAVE_VECTORS = ["v(clk)", "v(start)", "v(busy)", "v(tx_a)", "v(tx_b)", "v(xdut.outp)", "v(xdut.outn)",
                "v(xdut.cmpclk)", "v(valid)", "v(code1)", "v(code0)", "v(pvdd)", "v(pnint)"]
# The rerun must select the compatibility modes (hsa) of signoff's own ngspice start-up, or its
# figures drift from the run's by up to 2%.
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"


# Readers

def parse_figures(text, source):
    """Figures printed as 'name = number'. A name printed twice is refused, because a failed
    measure would leave its old value behind."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            continue
        if name in figures:
            raise DatasheetError(f"{source}: {name} printed twice")
        if not math.isfinite(value):
            raise DatasheetError(f"{source}: {name} = {word} is not finite")
        figures[name] = value
    return figures


def run_folder(run, bench, where):
    return Path(run) / "spec" / bench / where.replace(" ", "_").replace("=", "_")


def run_figures(run, bench, where, names):
    folder = run_folder(run, bench, where)
    logs = [folder / "run.log", folder / "command.log"]
    log = next((path for path in logs if path.is_file()), None)
    if log is None:
        raise DatasheetError(f"{folder}: no run.log or command.log of {bench} at {where}")
    figures = parse_figures(log.read_text(errors="replace"), log)
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{log}: no {', '.join(missing)}")
    return figures


def conditions(where):
    """The corner and the 'name=value' conditions of a values.csv where."""
    pairs = dict(re.findall(r"(\w+)=(-?[\d.]+)", where))
    return corner_of(where), {name: float(value) for name, value in pairs.items()}


def read_sweeps(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no model sweeps; {MAKE_SWEEPS} writes them")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or rows[0] != SWEEPS_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(SWEEPS_HEADER)}")
    records = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(SWEEPS_HEADER):
            raise DatasheetError(f"{path}: data line {number}: {len(row)} fields")
        section, corner = row[0], row[1]
        if section == "failed":
            raise DatasheetError(f"{path}: the sweep failed at {corner}: {row[3]}")
        record = {"section": section, "corner": corner}
        for key, value in zip(row[2::2], row[3::2]):
            if not key:
                continue
            try:
                record[key] = float(value)
            except ValueError:
                record[key] = value
        records.append(record)
    return records


def sweep(records, section, corner, x, y, **fixed):
    points = sorted((record[x], record[y]) for record in records
                    if record["section"] == section and record["corner"] == corner
                    and all(record.get(key) == value for key, value in fixed.items()))
    return [point[0] for point in points], [point[1] for point in points]


# Points from the signoff run

def transfer_points(run, values):
    """Read 1's output (mV) of every finger run of the classify bench at nint = 8."""
    points, seen = [], set()
    for value in values:
        if not value.row.startswith("classify") or value.where in seen:
            continue
        corner, pairs = conditions(value.where)
        if "delta_ff" not in pairs or pairs.get("test") or pairs.get("nint_value", 8) != 8:
            continue
        seen.add(value.where)
        figures = run_figures(run, "classify", value.where, ["vd1_mv"])
        points.append((corner, pairs["base_ff"], pairs["delta_ff"], figures["vd1_mv"]))
    if not points:
        raise DatasheetError(f"{run}: no classify runs in values.csv")
    return points


def parasitic_points(run, values, row):
    """The parasitic bench's outputs at 121 and 484 fF, with the row's change, per corner."""
    points = {}
    for value in values:
        if value.row != row:
            continue
        corner, _ = conditions(value.where)
        figures = run_figures(run, "parasitic", value.where, ["vd121_mv", "vd484_mv"])
        points[corner] = (figures["vd121_mv"], figures["vd484_mv"], value.value)
    if not points:
        raise DatasheetError(f"{run}: no {row} row in values.csv")
    return points


def offset_samples(folder, names):
    folder = Path(folder)
    samples = sorted(path for path in folder.glob("*") if path.is_dir())
    if not samples:
        raise DatasheetError(f"{folder}: no per-sample runs; the model_mismatch bench of a "
                             f"signoff run writes them")
    found = {name: [] for name in names}
    for sample in samples:
        log = sample / "command.log" if (sample / "command.log").is_file() else sample / "run.log"
        if not log.is_file():
            raise DatasheetError(f"{sample}: no command.log or run.log")
        figures = parse_figures(log.read_text(errors="replace"), log)
        for name in names:
            if name not in figures:
                raise DatasheetError(f"{log}: no {name}")
            found[name].append(figures[name])
    return found


# Plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2,
                         "savefig.dpi": 100, "figure.dpi": 100})
    return plt


def save(figure, path, footer):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.text(0.01, -0.02, f"Made by scripts/datasheet_plots.py from {footer}", fontsize=6, color="0.4",
                ha="left", va="top")
    figure.savefig(path, bbox_inches="tight", pil_kwargs={"optimize": True})
    print(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: {path.stat().st_size // 1024} kB")


def plot_transfer(records, points, path, footer):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    drawn = False
    for corner in CORNERS:
        for base, style in ((0.0, "-"), (58.0, "--")):
            x, y = sweep(records, "transfer", corner, "delta_ff", "vd_mv", base_ff=base)
            if not x:
                continue
            drawn = True
            for ax in axes:
                ax.plot(x, y, style, color=COLOURS[corner], label=f"model {corner}, {base:g} fF base")
        _, thresholds = sweep(records, "transfer", corner, "delta_ff", "threshold_mv")
        if thresholds:
            for ax in axes:
                for sign in (1, -1):
                    ax.axhline(sign * thresholds[0], color=COLOURS[corner], linestyle=":", linewidth=0.9)
    if not drawn:
        raise DatasheetError("the model sweeps hold no transfer curve")
    for corner, base, delta, vd in points:
        marker = "o" if base == 0 else "s"
        for ax in axes:
            ax.plot(delta, vd, marker, color=COLOURS[corner], markerfacecolor="none", markersize=5)
    axes[0].plot([], [], "ko", markerfacecolor="none", label="transistors, read 1, 0 fF base")
    axes[0].plot([], [], "ks", markerfacecolor="none", label="transistors, read 1, 58 fF base")
    axes[0].plot([], [], "k:", label="thresholds +-Vth")
    axes[0].set_xlim(-60, 60)
    axes[1].set_xlim(-4, 4)
    axes[1].set_ylim(-300, 300)
    axes[0].set_title("Output after 8 integrations, read 1")
    axes[1].set_title("Near the thresholds")
    for ax in axes:
        ax.set_xlabel("dC = C_A - C_B (fF)")
    axes[0].set_ylabel("Vd (mV)")
    axes[0].legend(fontsize=6, loc="upper left")
    save(figure, path, footer)
    plt.close(figure)


def plot_parasitic(records, points, points_58, path, footer):
    plt = pyplot()
    figure, ax = plt.subplots(figsize=(5.5, 3.2))
    drawn = False
    for corner in CORNERS:
        x, y = sweep(records, "parasitic", corner, "cp_ff", "vd_mv", delta_ff=5.0)
        if x:
            drawn = True
            ax.plot(x, y, color=COLOURS[corner], label=f"model {corner}")
        for found, marker, base in ((points, "o", 0), (points_58, "s", 58)):
            if corner not in found:
                continue
            vd121, vd484, change = found[corner]
            ax.plot([121, 484], [vd121, vd484], marker, color=COLOURS[corner], markerfacecolor="none",
                    label=f"transistors {corner}, {base} fF base: {change:.2f}%")
    if not drawn:
        raise DatasheetError("the model sweeps hold no parasitic sweep")
    ax.set_xlabel("RX line parasitic Cp (fF)")
    ax.set_ylabel("Vd at 5 fF, 8 integrations (mV)")
    ax.set_title("Output against the RX parasitic (change from 121 to 484 fF)")
    ax.set_xlim(100, 505)
    ax.legend(fontsize=6, ncol=2, loc="lower left")
    save(figure, path, footer)
    plt.close(figure)


def plot_offset(model, transistors, margin_ff, path, footer):
    plt = pyplot()
    figure, ax = plt.subplots(figsize=(5.5, 3.2))
    everything = [value for values in list(model.values()) + list(transistors.values()) for value in values]
    span = max(max(abs(value) for value in everything), margin_ff) * 1.1
    bins = [-span + index * span / 20 for index in range(41)]
    for (label, values), colour in zip(model.items(), ("#1f5fa8", "#7fa7d9")):
        ax.hist(values, bins=bins, color=colour, alpha=0.7, label=f"{label} ({len(values)} samples)")
    for (label, values), colour in zip(transistors.items(), ("#c0392b", "#e59866")):
        ax.hist(values, bins=bins, histtype="step", color=colour, linewidth=1.4,
                label=f"{label} ({len(values)} samples)")
    for sign in (1, -1):
        ax.axvline(sign * margin_ff, color="k", linestyle="--", linewidth=0.9)
    ax.plot([], [], "k--", label=f"2 fF pair reads right inside +-{margin_ff:.2f} fF")
    ax.set_xlabel("Untrimmed offset, referred to the input (fF)")
    ax.set_ylabel("Samples")
    ax.set_title("Offset over mismatch samples at ss (1.62 V, -20 C)")
    ax.legend(fontsize=6, loc="upper left")
    save(figure, path, footer)
    plt.close(figure)


def read_wave(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no waveform; scripts/datasheet_plots.py waveform writes it")
    lines = path.read_text().splitlines()
    if not lines:
        raise DatasheetError(f"{path}: empty")
    names = lines[0].split()
    if names[1:] != WAVE_VECTORS:
        raise DatasheetError(f"{path}: columns {names[1:]} are not {WAVE_VECTORS}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise DatasheetError(f"{path}:{number}: {len(words)} columns, not {len(names)}")
        for name, word in zip(names, words):
            columns[name].append(float(word))
    if len(columns[names[0]]) < 100:
        raise DatasheetError(f"{path}: only {len(columns[names[0]])} points")
    columns["time"] = columns.pop(names[0])
    return columns


def first_rise(times, values, level, after):
    for index in range(1, len(values)):
        if times[index] > after and values[index - 1] < level <= values[index]:
            return times[index]
    raise DatasheetError(f"no rising edge through {level:.2f} V after {after:.2f} us")


def plot_timing(wave, path, footer):
    plt = pyplot()
    time_us = [value * 1e6 for value in wave["time"]]
    vdd = wave["v(pvdd)"][-1]
    nint = wave["v(pnint)"][-1]
    figure, (logic, analog) = plt.subplots(2, 1, figsize=(8, 4.6), sharex=True,
                                           gridspec_kw={"height_ratios": [2.2, 1]})
    lanes = [("clk", ["v(clk)"]), ("start", ["v(start)"]), ("busy", ["v(busy)"]),
             ("tx_a", ["v(tx_a)"]), ("tx_b", ["v(tx_b)"]), ("cmpclk", ["v(xdut.cmpclk)"]),
             ("valid", ["v(valid)"]), ("code[1]", ["v(code1)"]), ("code[0]", ["v(code0)"])]
    for index, (label, vectors) in enumerate(lanes):
        base = (len(lanes) - 1 - index) * 2.0
        for vector in vectors:
            trace = [base + value / vdd for value in wave[vector]]
            logic.plot(time_us, trace, color="k", linewidth=0.8)
            logic.fill_between(time_us, base, trace, color="#9db8d9", linewidth=0)
        logic.text(3.05, base + 0.5, label, ha="right", va="center", fontsize=7)
    logic.set_yticks([])
    logic.grid(False)
    vd = [(p - n) * 1e3 for p, n in zip(wave["v(xdut.outp)"], wave["v(xdut.outn)"])]
    threshold = nint * vdd / 150 * 1e3
    analog.plot(time_us, vd, color="#1f5fa8", linewidth=0.9)
    for sign in (1, -1):
        analog.axhline(sign * threshold, color="k", linestyle=":", linewidth=0.9)
    start_us = first_rise(time_us, wave["v(start)"], vdd / 2, 0.0)
    valid_us = first_rise(time_us, wave["v(valid)"], vdd / 2, start_us)
    decisions = []
    after = start_us
    for _ in range(2):
        after = first_rise(time_us, wave["v(xdut.cmpclk)"], vdd / 2, after)
        decisions.append(after)
        after += 0.1
    analog.text((start_us + decisions[0]) / 2, -0.5 * threshold, "read 1", ha="center", fontsize=7)
    analog.text((decisions[0] + decisions[1]) / 2, 0.5 * threshold, "read 2, TX reversed", ha="center",
                fontsize=7)
    logic.annotate("", xy=(valid_us, -0.5), xytext=(start_us, -0.5),
                   arrowprops={"arrowstyle": "<->", "linewidth": 0.8})
    logic.text((start_us + valid_us) / 2, -0.8, f"start to valid {valid_us - start_us:.2f} us",
               ha="center", va="top", fontsize=7)
    analog.set_ylabel("Vd (mV)")
    analog.set_xlabel("Time (us)")
    analog.set_xlim(3.1, time_us[-1])
    logic.set_title(f"Double read at tt, dC = +2 fF on the 0 fF baseline (transistors, +-Vth = {threshold:.0f} mV)")
    save(figure, path, footer)
    plt.close(figure)


# Transistor rerun for the timing diagram

def digest(*paths):
    hasher = hashlib.sha256()
    for path in paths:
        hasher.update(Path(path).read_bytes())
    return hasher.hexdigest()


def deck_with_waveform(text, wave_name):
    """The run's deck with the timing diagram's vectors saved and written out after its run."""
    lines = text.splitlines()
    control = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    runs = [index for index, line in enumerate(lines) if line.strip().lower() == "run"]
    if len(control) != 1 or len(runs) != 1 or runs[0] < control[0]:
        raise DatasheetError("the classify deck needs exactly one .control block with one run")
    saves = " ".join(vector for vector in WAVE_VECTORS)
    write = ["set wr_singlescale", "set wr_vecnames", f"wrdata {wave_name} {' '.join(WAVE_VECTORS)}"]
    return "\n".join(lines[:control[0] + 1] + [f"save {saves}"] + lines[control[0] + 1:runs[0] + 1]
                     + write + lines[runs[0] + 1:]) + "\n"


def differing_figures(original, again):
    if not original:
        return ["no figure in the run"]
    return [name for name in original if again.get(name) != original[name]]


def rerun(run, out, values):
    """Rerun the signoff run's own classify deck with its waveforms written out. Every figure
    that the rerun prints must equal the run's, or the waveform is not that run's."""
    if not any(value.row == "classify" and value.where == WAVE_RUN for value in values):
        raise DatasheetError(f"{run}: no classify run at {WAVE_RUN} in values.csv")
    folder = run_folder(run, "classify", WAVE_RUN)
    deck, log, cells = folder / "run.sp", folder / "run.log", folder / "cells.spice"
    for path in (deck, log, cells):
        if not path.is_file():
            raise DatasheetError(f"{path}: missing from the signoff run")
    out = Path(out)
    meta_path = out.with_suffix(".json")
    key = digest(deck, log, cells)
    if out.is_file() and meta_path.is_file() and json.loads(meta_path.read_text()).get("key") == key:
        print(f"{out}: up to date with {folder}")
        return

    work = out.parent / "double_read_run"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    for entry in folder.iterdir():
        if entry.is_symlink():
            os.symlink(entry.resolve(), work / entry.name)
    shutil.copy(cells, work / cells.name)
    (work / "run.sp").write_text(deck_with_waveform(deck.read_text(), "wave.txt"))
    (work / ".spiceinit").write_text(SPICEINIT)

    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                                timeout=1200)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DatasheetError(f"ngspice failed on {work / 'run.sp'}: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (work / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DatasheetError(f"ngspice exited {result.returncode}, log in {work / 'run.log'}")

    original = parse_figures(log.read_text(errors="replace"), log)
    differ = differing_figures(original, parse_figures(result.stdout, work / "run.log"))
    if differ:
        raise DatasheetError(f"the rerun in {work} differs from {folder}: {', '.join(differ)}")
    shutil.move(work / "wave.txt", out)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    meta = {"key": key, "deck": str(deck.relative_to(ROOT) if deck.is_relative_to(ROOT) else deck),
            "cpu_s": round(cpu, 1), "wall_s": round(time.monotonic() - start, 1), "figures": original}
    meta_path.write_text(json.dumps(meta, indent=1) + "\n")
    print(f"{out}: rerun of {folder}, {cpu:.0f} s of CPU, figures equal to the run's")


# Driver

def margin_at_ss(run, values):
    """How far an offset may go before a 2 fF pair reads equal: the smallest measured signal less
    the threshold, over the ss runs of the classify row, both in fF at the input."""
    margins = []
    for value in values:
        if value.row != "classify" or corner_of(value.where) != "ss" or "delta_ff=0" in value.where.split():
            continue
        figures = run_figures(run, "classify", value.where, ["signal_ff", "threshold_ff"])
        margins.append(abs(figures["signal_ff"]) - figures["threshold_ff"])
    if not margins:
        raise DatasheetError(f"{run}: no classify run at ss with a 2 fF pair")
    return min(margins)

def run_label(run):
    report = Path(run) / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report}: no such file; it is written by signoff run")
    stamp = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
    return f"signoff run {Path(run).name} of {stamp:%Y-%m-%d %H:%M} UTC"


def sweeps_label(path):
    for line in Path(path).read_text().splitlines():
        match = re.match(r"#\s*Made (.+? UTC)", line)
        if match:
            return f"model sweeps of {match.group(1)}"
    return f"model sweeps {Path(path).name}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", nargs="*", help=f"plots to draw, of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--run", default="build/signoff/readout", help="the channel's signoff run folder")
    parser.add_argument("--sweeps", default="doc/model/sweeps.csv")
    parser.add_argument("--mismatch", help="per-sample runs of model_mismatch (default: the run's)")
    parser.add_argument("--wave", default="build/datasheet/double_read.txt")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    unknown = sorted(set(arguments.what) - set(PLOTS))
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")
    run = ROOT / arguments.run
    out = ROOT / arguments.out
    sweeps_path = ROOT / arguments.sweeps
    mismatch = ROOT / arguments.mismatch if arguments.mismatch else run / "spec" / "model_mismatch"

    try:
        values = read_values(run / "spec" / "values.csv")
        label = run_label(run)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    def transfer():
        records = read_sweeps(sweeps_path)
        plot_transfer(records, transfer_points(run, values), out / PLOTS["transfer"],
                      f"{sweeps_label(sweeps_path)} and the {label}")

    def parasitic():
        records = read_sweeps(sweeps_path)
        plot_parasitic(records, parasitic_points(run, values, "parasitic"),
                       parasitic_points(run, values, "parasitic_58"), out / PLOTS["parasitic"],
                       f"{sweeps_label(sweeps_path)} and the {label}")

    def offset():
        model = offset_samples(mismatch, ["offset_0_ff", "offset_58_ff"])
        plot_offset({"one read on transistors, 0 fF base": model["offset_0_ff"],
                     "one read on transistors, 58 fF base": model["offset_58_ff"]},
                    {}, margin_at_ss(run, values), out / PLOTS["offset"],
                    f"the {label}, bench model_mismatch")

    def timing():
        wave = ROOT / arguments.wave
        rerun(run, wave, values)
        plot_timing(read_wave(wave), out / PLOTS["timing"],
                    f"a rerun of the classify deck of the {label}")

    failures = []
    for name in arguments.what or PLOTS:
        try:
            {"transfer": transfer, "parasitic": parasitic, "offset": offset, "timing": timing}[name]()
        except DatasheetError as error:
            failures.append(f"{PLOTS[name]} not drawn: {error}")
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
