"""Figures of the logic's flow run, read from its final reports: reports.py REPORTS_DIR METRICS_JSON"""

import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
TYPICAL_VDD = 1.8
FINISH_CHECKS = ("max slew", "max fanout", "max cap", "setup", "hold")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no report {path}")
    return path.read_text()


def route_drc_count(path):
    """Violations left by the detailed router (5_route_drc.rpt, empty when clean)."""
    count = 0
    for line in read(path).splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"{path}: unexpected line {line!r}")
    return count


def antenna_count(path):
    """Nets that break an antenna rule (check_antennas -report_file, empty when clean)."""
    count = 0
    for line in read(path).splitlines():
        if re.match(r"Net:\s+\S+", line):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"{path}: unexpected line {line!r}")
    return count


def klayout_drc_count(path):
    """Markers in the KLayout DRC database (6_drc.lyrdb), each item by its multiplicity."""
    try:
        root = ElementTree.fromstring(read(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{path}: no item list")
    return sum(int(item.findtext("multiplicity") or 1) for item in items.iter("item"))


def finish_check_count(path):
    """Slew, fanout, capacitance, setup and hold violations counted by the final report."""
    text = read(path)
    total = 0
    for check in FINISH_CHECKS:
        found = re.findall(rf"^{check} violation count (\d+)\s*$", text, re.M)
        if len(found) != 1:
            raise ReportError(f"{path}: {len(found)} lines of '{check} violation count'")
        total += int(found[0])
    return total


def corner_slacks(path):
    """Worst setup and hold slack in ns at each corner, from lines 'CORNER CHECK SLACK'."""
    slacks = {}
    for line in read(path).splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) (setup|hold) (-?\d+(?:\.\d+)?)", line.strip())
        if not match:
            raise ReportError(f"{path}: unexpected line {line!r}")
        corner, check, value = match.groups()
        if (corner, check) in slacks:
            raise ReportError(f"{path}: {corner} {check} given twice")
        slacks[corner, check] = float(value)
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise ReportError(f"{path}: no {check} slack at {corner}")
    return slacks


def worst_slack(slacks, check):
    return min(slacks[corner, check] for corner in CORNERS)


def total_power_w(path):
    """Total of report_power: the last column but the share, in watts."""
    found = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$", read(path), re.M)
    if len(found) != 1:
        raise ReportError(f"{path}: {len(found)} total lines")
    try:
        internal, switching, leakage, total = (float(value) for value in found[0])
    except ValueError:
        raise ReportError(f"{path}: total line is not a number") from None
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise ReportError(f"{path}: total {total} W does not add up")
    return total


def logic_cells(path):
    """Standard cells of the routed block by the final report's classes, fill and tap cells left out."""
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    prefix = "finish__design__instance__count__class:"
    classes = {key[len(prefix):]: value for key, value in metrics.items() if key.startswith(prefix)}
    if not classes or not all(isinstance(value, int) and value >= 0 for value in classes.values()):
        raise ReportError(f"{path}: no cell counts by class")
    return sum(value for name, value in classes.items() if name not in ("fill_cell", "tap_cell"))


def figures(reports, metrics):
    reports = Path(reports)
    counts = {
        "route_drc": route_drc_count(reports / "5_route_drc.rpt"),
        "antenna": antenna_count(reports / "drt_antennas.log"),
        "klayout_drc": klayout_drc_count(reports / "6_drc.lyrdb"),
        "flow_checks": finish_check_count(reports / "6_finish.rpt"),
    }
    slacks = corner_slacks(reports / "6_corner_slack.rpt")
    result = {"violations": sum(counts.values()), **counts}
    result["setup_slack_ns"] = worst_slack(slacks, "setup")
    result["hold_slack_ns"] = worst_slack(slacks, "hold")
    result["logic_current_ua"] = total_power_w(reports / "6_power_typical.rpt") / TYPICAL_VDD * 1e6
    result["cells"] = logic_cells(metrics)
    return result


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        result = figures(argv[1], argv[2])
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
