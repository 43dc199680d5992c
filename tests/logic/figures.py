"""Figures of the logic bench from cocotb's results file, the bench's check record and the reset
test's log. Anything missing, doubled or unreadable raises FigureError, never a figure."""

import ast
import json
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

OPEN_PATH_TEST = "selftest_rx_open"
RESET_LINE = re.compile(r"^unknown_outputs = (\d+)\s*$")


class FigureError(Exception):
    pass


def bench_tests(module: Path) -> list[str]:
    """Names of the module's functions decorated with cocotb.test()."""
    tree = ast.parse(module.read_text())
    names = []
    for node in tree.body:
        if not isinstance(node, ast.AsyncFunctionDef):
            continue
        for decorator in node.decorator_list:
            target = decorator.func if isinstance(decorator, ast.Call) else decorator
            if ast.unparse(target) == "cocotb.test":
                names.append(node.name)
    if not names:
        raise FigureError(f"no cocotb tests in {module}")
    return names


def read_results(text: str) -> dict[str, dict]:
    """Outcome of each test case in a cocotb results file: status and, for a failure, the
    exception's type."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FigureError(f"results file unreadable: {error}") from None
    outcomes = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise FigureError("test case without a name in the results file")
        if name in outcomes:
            raise FigureError(f"test {name} twice in the results file")
        status, kind = "passed", None
        for tag in ("failure", "error", "skipped"):
            element = case.find(tag)
            if element is not None:
                status, kind = tag, element.get("type")
                break
        outcomes[name] = {"status": status, "type": kind}
    return outcomes


def read_record(text: str) -> dict[str, dict]:
    records = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            name = record["test"]
            checks = int(record["checks"])
            failed = int(record["failed"])
            figures = dict(record["figures"])
        except (ValueError, KeyError, TypeError) as error:
            raise FigureError(f"check record line {number} unreadable: {error}") from None
        if name in records:
            raise FigureError(f"test {name} twice in the check record")
        if checks <= 0 or not 0 <= failed <= checks:
            raise FigureError(f"test {name}: {failed} failed of {checks} checks")
        records[name] = {"checks": checks, "failed": failed, "figures": figures}
    return records


def read_reset_log(text: str) -> int:
    values = [int(match.group(1)) for match in map(RESET_LINE.match, text.splitlines()) if match]
    if len(values) != 1:
        raise FigureError(f"reset test log holds {len(values)} unknown_outputs lines, not 1")
    return values[0]


def logic_figures(tests: list[str], results: str, record: str, reset_log: str) -> dict[str, int]:
    """failures: failed checks over every test; a failed test with no failed check in the
    record (an assertion of the bench itself) counts as one. A test that errors, is skipped,
    fails with anything but an AssertionError, or is missing raises FigureError."""
    outcomes = read_results(results)
    records = read_record(record)
    unexpected = sorted(set(outcomes) - set(tests))
    if unexpected:
        raise FigureError(f"tests in the results file that the bench lacks: {unexpected}")

    failures = 0
    for name in tests:
        if name not in outcomes:
            raise FigureError(f"test {name} did not run")
        outcome = outcomes[name]
        entry = records.get(name)
        if outcome["status"] == "passed":
            if entry is None or entry["failed"]:
                raise FigureError(f"test {name} passed, but its check record disagrees")
        elif outcome["status"] == "failure" and outcome["type"] == "AssertionError":
            failures += max(1, entry["failed"] if entry else 0)
        else:
            raise FigureError(f"test {name}: {outcome['status']} ({outcome['type']})")

    open_path = records.get(OPEN_PATH_TEST, {"figures": {}})["figures"]
    if "open_path_flagged" not in open_path:
        raise FigureError(f"no open_path_flagged from {OPEN_PATH_TEST}")
    flagged = int(open_path["open_path_flagged"])
    if flagged not in (0, 1):
        raise FigureError(f"open_path_flagged is {flagged}")

    return {"failures": failures, "open_path_flagged": flagged,
            "unknown_outputs": read_reset_log(reset_log)}


def figures_from_files(tests: list[str], results: Path, record: Path,
                       reset_log: Path) -> dict[str, int]:
    texts = []
    for path in (results, record, reset_log):
        try:
            texts.append(Path(path).read_text())
        except OSError as error:
            raise FigureError(f"cannot read {path}: {error.strerror}") from None
    return logic_figures(tests, *texts)
