#!/usr/bin/env python3
"""Writes doc/crossings.md from the signoff runs of make crossings."""

import argparse
import csv
import dataclasses
import itertools
import json
import re
import tomllib
from pathlib import Path

BUILD = Path("build")
# A bench's own remarks, such as "reset_dm: no ringing resolved, bound printed"
REMARK = re.compile(r"^([a-z][a-z0-9_]*): (.+)$", re.M)


@dataclasses.dataclass
class Result:
    bench: str
    row: dict
    condition: str
    value: float = None
    status: str = ""


@dataclasses.dataclass
class Crossing:
    corner: dict
    verdict: str = ""
    seconds: float = None
    results: list = dataclasses.field(default_factory=list)
    remarks: list = dataclasses.field(default_factory=list)
    inputs: dict = dataclasses.field(default_factory=dict)
    netlists: dict = dataclasses.field(default_factory=dict)

    @property
    def name(self):
        return self.corner["name"]

    @property
    def ran(self):
        return bool(self.verdict)

    @property
    def missed(self):
        return [result for result in self.results if result.status not in ("met", "printed")]


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    unit = f" {row['unit']}" if row.get("unit") else ""
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}{unit}"
    if low is not None:
        return f"at least {number(low)}{unit}"
    if high is not None:
        return f"at most {number(high)}{unit}"
    return "none (printed only)"


def margin(row, value):
    bounds = [sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max")) if key in row]
    return min(bounds) if bounds else None


def closeness(row, value):
    """Sorts the worst value first: the least margin, or for a printed row the largest magnitude."""
    found = margin(row, value)
    return -abs(value) if found is None else found


def points(row, corner):
    """The points signoff runs for a row at one corner, named as it names them."""
    at = {name.lower(): values if isinstance(values, list) else [values] for name, values in sorted(row.get("at", {}).items())}
    return [" ".join([corner, *(f"{name}={value}" for name, value in zip(at, values))]) for values in itertools.product(*at.values())]


def folder_name(point):
    return re.sub(r"[^\w.+-]", "_", point)


def cell(text):
    return str(text).replace("|", r"\|").replace("\n", " ")


def bench_of(row):
    return row["figure"].partition(".")[0]


def read_netlists(out):
    """The netlist each block was simulated from: signoff names a schematic CELL.schematic.spice and
    an extraction CELL.spice."""
    found = {}
    for path in sorted((out / "netlists").glob("*.spice")):
        cell, _, kind = path.name.removesuffix(".spice").partition(".")
        found[cell] = "schematic" if kind == "schematic" else "extracted"
    return found


def read_crossing(config, corner):
    crossing = Crossing(corner)
    out = BUILD / "signoff" / f"crossings-{corner['name']}"
    if not (out / "report.json").is_file():
        return crossing
    report = json.loads((out / "report.json").read_text())
    spec = report["checks"].get("spec", {})
    crossing.verdict, crossing.seconds, crossing.inputs = report["verdict"], spec.get("seconds"), report.get("inputs", {})
    crossing.netlists = read_netlists(out)

    # Why a row has no value: its failed item, or for a stretch row its note
    faults = {item["name"]: item["text"] for item in spec.get("items", []) if item["status"] != "pass"}
    for note in spec.get("notes", []):
        if match := re.match(r"stretch row (\S+), not measured: (.*)", note, re.S):
            faults[match[1]] = match[2]
    if "run" in faults:
        faults = {row["name"]: faults["run"] for row in config["spec"]}

    values = {}
    if (out / "spec" / "values.csv").is_file():
        with open(out / "spec" / "values.csv", newline="") as stream:
            for entry in csv.DictReader(stream):
                values.setdefault((entry["row"], entry["where"]), []).append(float(entry["value"]))

    for row in config["spec"]:
        for point in points(row, corner["name"]):
            condition = point.partition(" ")[2] or "-"
            found = values.get((row["name"], point))
            if found is None:
                fault = faults.get(row["name"], "no value in spec/values.csv")
                crossing.results.append(Result(bench_of(row), row, condition, status=f"not measured: {fault}"))
                continue
            for value in found:
                if "min" not in row and "max" not in row:
                    status = "printed"
                else:
                    status = "met" if margin(row, value) >= 0 else "**missed**"
                crossing.results.append(Result(bench_of(row), row, condition, value, status))

    # Remarks of one kind are gathered, with the names that printed them
    runs = dict.fromkeys((bench_of(row), point) for row in config["spec"] for point in points(row, corner["name"]))
    for bench, point in runs:
        log = out / "spec" / bench / folder_name(point) / "run.log"
        if not log.is_file():
            continue
        gathered = {}
        for subject, remark in REMARK.findall(log.read_text(errors="replace")):
            gathered.setdefault(remark, []).append(subject)
        for remark, subjects in gathered.items():
            crossing.remarks.append((bench, point.partition(" ")[2] or "-", remark, list(dict.fromkeys(subjects))))
    return crossing


def read_stamp(name):
    path = BUILD / "crossings" / name
    return path.read_text().strip() if path.is_file() else None


def passives(corner):
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    return f"res and cap {res}" if res == cap else f"res {res}, cap {cap}"


def drawn_cells(config):
    return [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]


def names(cells):
    quoted = [f"`{cell}`" for cell in cells]
    return ", ".join(quoted[:-1]) + " and " + quoted[-1] if len(quoted) > 1 else quoted[0]


def netlist_text(config, ran):
    """Where the figures come from: the blocks that the runs simulated from their extracted layout,
    or where nothing ran, those that the configuration gives a layout."""
    if ran:
        extracted = [cell for cell in dict.fromkeys(cell for crossing in ran for cell in crossing.netlists)
                     if all(crossing.netlists.get(cell) == "extracted" for crossing in ran)]
    else:
        extracted = drawn_cells(config)
    if not extracted:
        text = ("Every figure here is from the schematic netlists in `build/netlist/`, and the benches that "
                "hold the whole channel add the estimated wire loads of `spice/rdo_channel.spice`. No layout "
                "was extracted")
    else:
        verb = "runs" if len(extracted) == 1 else "run"
        text = (f"The figures come from the extracted layout of {names(extracted)} (Magic, capacitance only), "
                f"which every row {verb} as in the channel's configuration, and from the schematic netlists "
                "of the other blocks in `build/netlist/`, with the estimated wire loads of "
                "`spice/rdo_channel.spice` between them")
        if not ran:
            text += ". No crossing has run on it yet"
    partly = [cell for cell in dict.fromkeys(cell for crossing in ran for cell in crossing.netlists)
              if cell not in extracted and any(crossing.netlists[cell] == "extracted" for crossing in ran)]
    for cell in partly:
        schematic = [crossing.name for crossing in ran if crossing.netlists.get(cell) != "extracted"]
        text += f". `{cell}` was simulated from its schematic at {', '.join(schematic)}"
    return (text + ". No mismatch was drawn, so the two offset rows give the nominal offset only. The "
            "channel holds the sigma of those offsets over mismatch samples, at ss.")


def document(config_path, config):
    crossings = [read_crossing(config, corner) for corner in config["corner"]]
    ran = [crossing for crossing in crossings if crossing.ran]
    started, finished = read_stamp("started"), read_stamp("finished")
    lines = []
    say = lines.append

    say("# Crossing corners")
    say("")
    say("The readout channel is signed off at tt (1.8 V, 27 C), ss (1.62 V, -20 C, res and cap high) "
        "and ff (1.98 V, 85 C, res and cap low). Before those corners are closed, each block's shortest "
        "bench is run once more where the supply range (1.62 to 1.98 V), the temperature range (-20 to "
        "85 C) and the process and passive corners cross. These runs are outside CI: their configuration, "
        f"`{config_path}`, is not under `signoff/`.")
    say("")
    say(netlist_text(config, ran))
    say("")
    run_time = f"started {started or 'at a time that was not recorded'}" + (f" and finished {finished}" if finished else ", which did not finish")
    say(f"This file is generated by `scripts/crossings_table.py` from the run of `make crossings` {run_time}. "
        f"That target runs `signoff run -j 3 {config_path} -D crossing=NAME` once for each crossing, so "
        "that a bench that fails at one crossing voids no other crossing's figures. The files that each "
        "crossing read are identified by their SHA-256 in its `report.json`. Edit the script or the "
        "configuration, not this file.")
    say("")

    say("## Crossings")
    say("")
    say("| Crossing | Process | VDD (V) | Temperature (C) | Passives | Verdict | Rows missed or not measured | Run time (s) |")
    say("|---|---|---|---|---|---|---|---|")
    for crossing in crossings:
        corner = crossing.corner
        head = f"| {crossing.name} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives(corner)}"
        if not crossing.ran:
            say(head + " | not run | - | - |")
            continue
        missed = ", ".join(dict.fromkeys(result.row["name"] for result in crossing.missed)) or "none"
        seconds = "-" if crossing.seconds is None else f"{crossing.seconds:.0f}"
        say(head + f" | {crossing.verdict} | {missed} | {seconds} |")
    say("")

    say("## Rows")
    say("")
    say("Each binding row repeats the limit of the channel's row of the same name in `signoff/readout.toml` "
        "or `signoff/readout.limits.toml`. The worst value, over every crossing that ran, is the one nearest "
        "its limit or beyond it; for a row that is only printed, it is the largest in magnitude.")
    say("")
    say("| Row | Bench | Conditions | Limit | Worst | Where | About |")
    say("|---|---|---|---|---|---|---|")
    for row in config["spec"]:
        conditions = ", ".join(f"{name} = {values}" for name, values in row.get("at", {}).items()) or "-"
        measured = [(crossing, result) for crossing in ran for result in crossing.results
                    if result.row is row and result.value is not None]
        worst, where = "-", "-"
        if measured:
            crossing, result = min(measured, key=lambda pair: closeness(row, pair[1].value))
            worst, where = number(result.value), " ".join([crossing.name, *[result.condition] * (result.condition != "-")])
        say(f"| {row['name']} | {bench_of(row)} | {cell(conditions)} | {limit_text(row)} | {worst} | {where} | {cell(row.get('about', ''))} |")
    say("")

    say("## Misses")
    say("")
    misses = [(crossing, result) for crossing in ran for result in crossing.missed]
    if not misses:
        say(f"Every binding row was met at each of the {len(ran)} crossings that ran.")
    else:
        say("| Crossing | Bench | Row | Conditions | Value | Limit | Status |")
        say("|---|---|---|---|---|---|---|")
        for crossing, result in misses:
            shown = "-" if result.value is None else number(result.value)
            say(f"| {crossing.name} | {result.bench} | {result.row['name']} | {result.condition} | {shown} | {limit_text(result.row)} | {cell(result.status)} |")
    if not_run := [crossing.name for crossing in crossings if not crossing.ran]:
        say("")
        say(f"No report was found for {', '.join(not_run)}: those crossings were not run.")
    say("")

    say("## Results")
    say("")
    say("A dash under Conditions stands for the deck's own defaults.")
    say("")
    say("| Crossing | Bench | Row | Conditions | Value | Unit | Limit | Status |")
    say("|---|---|---|---|---|---|---|---|")
    for crossing in crossings:
        if not crossing.ran:
            say(f"| {crossing.name} | - | - | - | - | - | - | not run |")
        for result in crossing.results:
            shown = "-" if result.value is None else number(result.value)
            say(f"| {crossing.name} | {result.bench} | {result.row['name']} | {result.condition} | {shown} "
                f"| {result.row.get('unit', '')} | {limit_text(result.row)} | {cell(result.status)} |")
    say("")

    say("## Inputs")
    say("")
    versions = {}
    for crossing in ran:
        for path, digest in crossing.inputs.items():
            versions.setdefault(path, {}).setdefault(digest[:8], []).append(crossing.name)
    changed = {path: seen for path, seen in versions.items() if len(seen) > 1}
    if not changed:
        say("Every crossing that ran read the same benches, netlists and sequencer.")
    else:
        say("These inputs changed while the run went on, so the crossings read different versions of them "
            "(first digits of the SHA-256). Every other bench and netlist, and the sequencer, were the same "
            "at every crossing that ran.")
        say("")
        say("| File | Version | Crossings |")
        say("|---|---|---|")
        for path, seen in changed.items():
            for digest, names in seen.items():
                say(f"| `{path}` | {digest} | {', '.join(names)} |")
    say("")

    remarks = [(crossing.name, *remark) for crossing in ran for remark in crossing.remarks]
    if remarks:
        say("## Remarks printed by the benches")
        say("")
        if any("bound printed" in remark for *_, remark, _ in remarks):
            say("Where the loop bench resolves no ringing it prints the bound of its method, 72.2 deg, "
                "so a margin from such a configuration is a lower bound, not a measurement.")
            say("")
        say("| Crossing | Bench | Conditions | Remark | Printed for |")
        say("|---|---|---|---|---|")
        for name, bench, condition, remark, subjects in remarks:
            say(f"| {name} | {bench} | {condition} | {cell(remark)} | {', '.join(subjects)} |")
        say("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    config = tomllib.loads(args.config.read_text())
    text = document(args.config.as_posix(), config)
    args.out.write_text(text)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
