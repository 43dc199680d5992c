import importlib.util
import shutil

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("reports", ROOT / "flow" / "reports.py")
reports = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reports)

# Case files under the names that the flow writes
FLOW_NAMES = {
    "flow_route_drc.rpt": "5_route_drc.rpt",
    "flow_antennas.log": "drt_antennas.log",
    "flow_drc.lyrdb": "6_drc.lyrdb",
    "flow_finish.rpt": "6_finish.rpt",
    "flow_corner_slack.rpt": "6_corner_slack.rpt",
    "flow_power.rpt": "6_power_typical.rpt",
}


def flow_reports(folder):
    for case, name in FLOW_NAMES.items():
        shutil.copy(CASES / case, folder / name)
    return folder


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# Violation counts

def test_route_drc_counts_each_violation():
    assert reports.route_drc_count(CASES / "flow_route_drc.rpt") == 3


def test_clean_route_drc_report_is_zero(tmp_path):
    assert reports.route_drc_count(write(tmp_path, "drc.rpt", "")) == 0


def test_antennas_count_nets_not_pins():
    assert reports.antenna_count(CASES / "flow_antennas.log") == 2


def test_klayout_drc_counts_items():
    assert reports.klayout_drc_count(CASES / "flow_drc.lyrdb") == 2


def test_klayout_drc_weighs_multiplicity(tmp_path):
    text = (CASES / "flow_drc.lyrdb").read_text().replace(
        "<multiplicity>1</multiplicity>", "<multiplicity>3</multiplicity>", 1)
    assert reports.klayout_drc_count(write(tmp_path, "drc.lyrdb", text)) == 4


def test_finish_checks_sum_every_count(tmp_path):
    assert reports.finish_check_count(CASES / "flow_finish.rpt") == 12
    text = (CASES / "flow_finish.rpt").read_text().replace(
        "hold violation count 0", "hold violation count 3")
    assert reports.finish_check_count(write(tmp_path, "finish.rpt", text)) == 15


# Slack: worst of the two corners, whichever comes first

def test_worst_slack_of_both_corners():
    slacks = reports.corner_slacks(CASES / "flow_corner_slack.rpt")
    assert reports.worst_slack(slacks, "setup") == pytest.approx(149.0305)
    assert reports.worst_slack(slacks, "hold") == pytest.approx(0.2036)


def test_worst_slack_in_reversed_order(tmp_path):
    lines = (CASES / "flow_corner_slack.rpt").read_text().splitlines()
    slacks = reports.corner_slacks(write(tmp_path, "slack.rpt", "\n".join(reversed(lines)) + "\n"))
    assert reports.worst_slack(slacks, "setup") == pytest.approx(149.0305)
    assert reports.worst_slack(slacks, "hold") == pytest.approx(0.2036)


def test_negative_slack_keeps_its_sign():
    slacks = reports.corner_slacks(CASES / "flow_corner_slack_negative.rpt")
    assert reports.worst_slack(slacks, "hold") == pytest.approx(-0.0412)
    assert reports.worst_slack(slacks, "setup") == pytest.approx(149.0305)


# Current at the typical corner

def test_current_from_total_power():
    current = reports.total_power_w(CASES / "flow_power.rpt") / reports.TYPICAL_VDD * 1e6
    assert current == pytest.approx(8.1102 / 1.8, rel=1e-3)


def test_cells_leave_out_fill_and_taps():
    assert reports.logic_cells(CASES / "flow_metrics.json") == 313


# Whole run

def test_figures_of_a_run(tmp_path, capsys):
    folder = flow_reports(tmp_path)
    status = reports.main(["reports.py", str(folder), str(CASES / "flow_metrics.json")])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert status == 0
    assert printed["violations"] == "19"
    assert printed["setup_slack_ns"] == "149.030"
    assert printed["hold_slack_ns"] == "0.204"
    assert printed["logic_current_ua"] == "4.506"
    assert printed["cells"] == "313"


@pytest.mark.parametrize("name", sorted(FLOW_NAMES.values()))
def test_missing_report_fails(tmp_path, capsys, name):
    folder = flow_reports(tmp_path)
    (folder / name).unlink()
    assert reports.main(["reports.py", str(folder), str(CASES / "flow_metrics.json")]) == 1
    assert "no report" in capsys.readouterr().err


# Garbled reports

def test_garbled_route_drc_fails(tmp_path):
    with pytest.raises(reports.ReportError):
        reports.route_drc_count(write(tmp_path, "drc.rpt", "[ERROR DRT-0001] routing failed\n"))


def test_garbled_antenna_report_fails(tmp_path):
    with pytest.raises(reports.ReportError):
        reports.antenna_count(write(tmp_path, "ant.log", "Found 3 net violations.\n"))


def test_truncated_klayout_database_fails(tmp_path):
    text = (CASES / "flow_drc.lyrdb").read_text()
    with pytest.raises(reports.ReportError):
        reports.klayout_drc_count(write(tmp_path, "drc.lyrdb", text[: len(text) // 2]))


def test_finish_report_without_a_count_fails(tmp_path):
    text = (CASES / "flow_finish.rpt").read_text().replace("max cap violation count 0", "")
    with pytest.raises(reports.ReportError):
        reports.finish_check_count(write(tmp_path, "finish.rpt", text))


def test_slack_missing_a_corner_fails(tmp_path):
    text = "".join(line for line in (CASES / "flow_corner_slack.rpt").read_text().splitlines(True)
                   if not line.startswith("fast hold"))
    with pytest.raises(reports.ReportError):
        reports.corner_slacks(write(tmp_path, "slack.rpt", text))


def test_slack_that_is_no_number_fails(tmp_path):
    text = (CASES / "flow_corner_slack.rpt").read_text().replace("0.2036", "INF")
    with pytest.raises(reports.ReportError):
        reports.corner_slacks(write(tmp_path, "slack.rpt", text))


def test_power_report_without_total_fails(tmp_path):
    text = "".join(line for line in (CASES / "flow_power.rpt").read_text().splitlines(True)
                   if not line.startswith("Total"))
    with pytest.raises(reports.ReportError):
        reports.total_power_w(write(tmp_path, "power.rpt", text))


def test_garbled_metrics_fail(tmp_path):
    with pytest.raises(reports.ReportError):
        reports.logic_cells(write(tmp_path, "metrics.json", '{"finish__timing__setup__ws": 1.0'))
