import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "tests" / "logic"))
from figures import FigureError, bench_tests, figures_from_files, logic_figures  # noqa: E402

TESTS = ["read_sequence", "decision_table", "selftest_rx_open", "start_while_busy"]
RESULTS = (CASES / "logic_results.xml").read_text()
RECORD = (CASES / "logic_checks.jsonl").read_text()
RESET = (CASES / "logic_reset.log").read_text()


def test_known_answer():
    # 3 failed checks in decision_table, and start_while_busy failed with no record: 3 + 1
    figures = figures_from_files(TESTS, CASES / "logic_results.xml", CASES / "logic_checks.jsonl",
                                 CASES / "logic_reset.log")
    assert figures == {"failures": 4, "open_path_flagged": 1, "unknown_outputs": 2}


def test_open_path_not_flagged():
    record = RECORD.replace('"open_path_flagged": 1', '"open_path_flagged": 0')
    assert logic_figures(TESTS, RESULTS, record, RESET)["open_path_flagged"] == 0


def test_all_passed():
    results = RESULTS.replace('<failure message="3 of 177 checks failed" type="AssertionError">'
                              'AssertionError: 3 of 177 checks failed</failure>', "")
    results = results.replace('<failure message="assert busy" type="AssertionError">'
                              'AssertionError</failure>', "")
    record = RECORD.replace('"failed": 3', '"failed": 0')
    record += '{"test": "start_while_busy", "checks": 52, "failed": 0, "figures": {}}\n'
    assert logic_figures(TESTS, results, record, "unknown_outputs = 0\n") == {
        "failures": 0, "open_path_flagged": 1, "unknown_outputs": 0}


def test_missing_files_fail(tmp_path):
    for missing in range(3):
        paths = [CASES / name for name in ("logic_results.xml", "logic_checks.jsonl",
                                           "logic_reset.log")]
        paths[missing] = tmp_path / "absent"
        with pytest.raises(FigureError):
            figures_from_files(TESTS, *paths)


@pytest.mark.parametrize("results", [
    "",
    RESULTS[: len(RESULTS) // 2],
    "<testsuites><testsuite></testsuite></testsuites>",
    RESULTS.replace('name="start_while_busy"', 'name="read_sequence"'),
    RESULTS.replace('type="AssertionError">AssertionError: 3', 'type="RuntimeError">3'),
    RESULTS.replace('<failure message="assert busy" type="AssertionError">AssertionError</failure>',
                    '<skipped message="skip" />'),
    RESULTS.replace('<failure message="assert busy" type="AssertionError">AssertionError</failure>',
                    '<error message="sim" type="SimTimeoutError" />'),
    RESULTS.replace('name="start_while_busy"', 'name="another_test"'),
])
def test_garbled_or_incomplete_results_fail(results):
    with pytest.raises(FigureError):
        logic_figures(TESTS, results, RECORD, RESET)


@pytest.mark.parametrize("record", [
    RECORD + "not json\n",
    RECORD.replace('{"open_path_flagged": 1}', '{}'),
    RECORD.replace('"failed": 3', '"failed": 300'),
    RECORD + RECORD.splitlines()[0] + "\n",
    RECORD.replace('"failed": 0, "figures": {}}', '"failed": 2, "figures": {}}', 1),
    RECORD.replace('"open_path_flagged": 1', '"open_path_flagged": 2'),
])
def test_garbled_record_fails(record):
    with pytest.raises(FigureError):
        logic_figures(TESTS, RESULTS, record, RESET)


@pytest.mark.parametrize("reset_log", ["", "unknown_outputs = x\n", RESET + RESET,
                                       "reset test took no samples\n"])
def test_garbled_reset_log_fails(reset_log):
    with pytest.raises(FigureError):
        logic_figures(TESTS, RESULTS, RECORD, reset_log)


def test_bench_tests_found():
    names = bench_tests(ROOT / "tests" / "logic" / "bench_rdo_logic.py")
    assert "selftest_rx_open" in names and "decision_table" in names
    assert "start_bench" not in names and len(names) == len(set(names))


def test_module_without_tests_fails(tmp_path):
    module = tmp_path / "empty.py"
    module.write_text("async def helper(dut):\n    pass\n")
    with pytest.raises(FigureError):
        bench_tests(module)
