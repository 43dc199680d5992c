import shutil
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402
import datasheet_plots as plots  # noqa: E402
from datasheet import DatasheetError, Value  # noqa: E402

RUN = CASES / "datasheet_run"
CORE_RUN = CASES / "datasheet_core_run"
CONFIG = "tests/cases/datasheet_readout.toml"
CORE_CONFIG = "tests/cases/datasheet_core.toml"
SWEEPS_NINT = CASES / "datasheet_sweeps_nint.csv"


def spec(**limits):
    return {"name": "row", **limits}


def values(row, pairs):
    return [Value(row, where, value, "", "schematic") for where, value in pairs]


def table_line(text, row):
    """Cells of a row of the characteristics tables, the project's rows marked with *."""
    found = []
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == len(datasheet.HEADER) and cells[1].rstrip("*") == f"`{row.rstrip('*')}`":
            assert cells[1].endswith("*") == row.endswith("*"), row
            found.append(cells)
    assert len(found) == 1, row
    return found[0]


# Worst value and corner summary

@pytest.mark.parametrize("numbers", [[10.2, 10.9, 10.5], [10.5, 10.9, 10.2], [10.9, 10.2, 10.5]])
def test_worst_of_a_maximum_is_the_largest_in_any_order(numbers):
    assert datasheet.worst(numbers, spec(max=11)) == 10.9


@pytest.mark.parametrize("numbers", [[72.0, 61.5, 70.0], [61.5, 70.0, 72.0]])
def test_worst_of_a_minimum_is_the_smallest_in_any_order(numbers):
    assert datasheet.worst(numbers, spec(min=60)) == 61.5


@pytest.mark.parametrize("numbers", [[95.0, 108.0], [108.0, 95.0], [89.0, 108.0], [108.0, 89.0]])
def test_worst_of_a_band_is_nearest_either_bound(numbers):
    expected = 89.0 if 89.0 in numbers else 108.0
    assert datasheet.worst(numbers, spec(min=90, max=110)) == expected


def test_worst_needs_a_limit_and_values():
    with pytest.raises(DatasheetError):
        datasheet.worst([1.0], spec())
    with pytest.raises(DatasheetError):
        datasheet.worst([], spec(max=1))


def test_summary_known_answer():
    rows = values("row", [("tt base_ff=0", 10.5), ("tt base_ff=58", 10.7), ("ss base_ff=0", 10.9),
                          ("ff base_ff=0", 10.2)])
    summary = datasheet.summarise(rows, spec(max=11))
    assert (summary.least, summary.typical, summary.greatest) == (10.2, 10.7, 10.9)
    assert summary.corners == ["tt", "ss", "ff"]
    assert summary.count == 4


def test_summary_typical_is_the_worst_at_tt_in_both_orders():
    for pairs in ([("tt", 0.25), ("tt ramp", 0.0)], [("tt ramp", 0.0), ("tt", 0.25)]):
        rows = values("row", pairs + [("ss", 0.6)])
        assert datasheet.summarise(rows, spec(max=20)).typical == 0.25
        assert datasheet.summarise(rows, spec(min=-1)).typical == 0.0


def test_summary_without_tt_has_no_typical_and_keeps_the_statistic():
    rows = values("row", [("ss base_ff=0, sigma of 20 samples", 0.042)])
    summary = datasheet.summarise(rows, spec(max=0.25))
    assert summary.typical is None
    assert summary.statistic == "sigma of 20 samples"
    assert datasheet.summarise(rows, {"name": "other", "max": 1}) is None


def test_summary_of_mismatch_samples():
    rows = values("row", [("tt sample 1", 0.07), ("tt sample 2", 0.88)])
    summary = datasheet.summarise(rows, spec(max=5))
    assert summary.samples and summary.typical == 0.88


def test_corner_of_where():
    assert datasheet.corner_of("tt base_ff=0 delta_ff=-2") == "tt"
    assert datasheet.corner_of("ss, sigma of 30 samples") == "ss"
    assert datasheet.corner_of("the bounding box of rdo_integrator") is None
    assert datasheet.corner_of("ttx") is None


# values.csv and report.json

def test_values_read_back():
    rows = datasheet.read_values(RUN / "spec" / "values.csv")
    assert Value("read_time", "ss base_ff=0 delta_ff=2", 10.9, "us", "schematic") in rows
    assert any(row.where == "ss base_ff=58, sigma of 20 samples" for row in rows)


@pytest.mark.parametrize("name", ["datasheet_values_bad_header.csv", "datasheet_values_bad_number.csv",
                                  "datasheet_values_short_line.csv", "datasheet_values_empty.csv",
                                  "datasheet_no_such_file.csv"])
def test_garbled_or_missing_values_fail(name):
    with pytest.raises(DatasheetError):
        datasheet.read_values(CASES / name)


def test_values_from_another_run_fail():
    rows = datasheet.read_values(RUN / "spec" / "values.csv")
    report = datasheet.read_report(CASES / "datasheet_report_other_run.json")
    with pytest.raises(DatasheetError, match="different runs"):
        datasheet.check_same_run(rows, report, "values.csv")


def test_missing_report_fails():
    with pytest.raises(DatasheetError):
        datasheet.read_report(CASES / "datasheet_no_such_report.json")


# Table

@pytest.fixture
def page(tmp_path):
    path = tmp_path / "page.md"
    shutil.copy(CASES / "datasheet_page.md", path)
    status = datasheet.main(["--run", str(RUN), "--config", CONFIG, "--core-run", str(CORE_RUN),
                             "--core-config", CORE_CONFIG, "--sweeps", str(SWEEPS_NINT), "--datasheet", str(path)])
    assert status == 0
    return path.read_text()


def test_table_region_only_is_rewritten(page):
    assert page.startswith("# Test page\n\nText above the table stays.\n")
    assert page.rstrip().endswith("Text below the table stays.")
    assert "An old table that must go." not in page
    assert page.count(datasheet.BEGIN) == 1 and page.count(datasheet.END) == 1
    assert "`signoff run tests/cases/datasheet_readout.toml`" in page
    assert "verdict SIGNOFF OPEN" in page


def test_table_figures(page):
    assert table_line(page, "read_time")[2:8] == ["10.2", "10.7", "10.9", "at most 11", "us", "tt ss ff, 4 runs"]
    assert table_line(page, "dm_stability")[2:6] == ["61.5", "72", "72", "at least 60"]
    assert table_line(page, "integrator_gain*")[2:6] == ["89", "108", "108", "90 to 110"]
    assert table_line(page, "offset_0*")[2:5] == ["0.042", "-", "0.042"]
    assert table_line(page, "offset_0*")[7] == "ss, sigma of 20 samples"
    assert table_line(page, "integrator_gain*")[0] == "Gain / against the equation"


def test_table_status_and_source(page):
    assert table_line(page, "read_time")[8:] == ["extracted core, other blocks schematic", "met"]
    assert table_line(page, "bias_startup")[8] == "schematic"
    assert table_line(page, "flow_setup_slack")[7:] == ["none, one run", "routed logic (OpenROAD, sky130hd)", "met"]
    assert table_line(page, "integrator_gain*")[9] == "**not met**, pending"
    assert table_line(page, "mismatch_yield")[2:5] == ["-", "-", "-"]
    assert table_line(page, "mismatch_yield")[9] == "not run, pending"
    assert table_line(page, "noise_stretch")[9] == "stretch, missed, gates nothing"
    assert table_line(page, "core_parasitic")[9] == "open, `tool:` pending"
    assert table_line(page, "core_width*")[8:] == ["drawn layout", "met"]
    assert table_line(page, "core_parasitic")[8] == "extracted core"
    assert "| `integrator_gain` | **not met**, pending | 89% at ss on the extracted core. |" in page
    assert "| `mismatch_yield` | not run, pending | Not built: the model's mismatch bench. |" in page


def test_resolution_region_and_pin_row(page):
    assert "Text between the tables stays." in page
    assert "An old resolution table that must go." not in page
    assert "An old meaning that must go" not in page
    assert ("| `nint3` to `nint0` | input | Integration count N, 1 to 15, with 0 read as 16. 2 fF is resolved "
            "at a yield of 0.99 at ss from N = 5 (model) | 0 / VDD |") in page
    assert "| 4 | 0.97 | **no** |" in page
    assert "| 3 | 0.995 | yes |" in page
    assert "from N = 5 on." in page
    assert "made 2026-12-22 12:00 UTC, core GDS sha1 0123456789ab" in page
    rows = [line for line in page.splitlines() if line.startswith("| ") and line.split("|")[1].strip().isdigit()]
    assert [int(line.split("|")[1]) for line in rows] == list(range(1, 9))


@pytest.mark.parametrize("order", [(0.99, 0.98), (0.98, 0.99)])
def test_first_count_met_needs_every_larger_count(order):
    low, high = order
    by_count = {1: (0.5, 1000, 20), 2: (low, 1000, 20), 3: (high, 1000, 20), 4: (1.0, 1000, 20)}
    # a pass below a miss does not count
    assert datasheet.first_count_met(by_count, 0.99) == (4 if high < 0.99 else 3)


def test_no_count_met():
    by_count = {1: (0.5, 1000, 20), 2: (0.98, 1000, 20)}
    assert datasheet.first_count_met(by_count, 0.99) is None
    text, met = datasheet.resolution_text({"ss": by_count}, "2026-12-22 12:00 UTC", 0.99)
    assert met is None and "No N from 1 to 2 meets" in text


def test_yields_missing_garbled_or_failed_fail(tmp_path):
    with pytest.raises(DatasheetError, match="no model sweeps"):
        datasheet.read_nint_yields(CASES / "datasheet_no_such_sweeps.csv")
    with pytest.raises(DatasheetError, match="no yield against N"):
        datasheet.read_nint_yields(CASES / "datasheet_sweeps.csv")
    with pytest.raises(DatasheetError, match="failed at ss"):
        datasheet.read_nint_yields(CASES / "datasheet_sweeps_failed.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(SWEEPS_NINT.read_text().replace("yield_nint,ss,nint,3,", "yield_nint,ss,nint,three,"))
    with pytest.raises(DatasheetError, match="garbled"):
        datasheet.read_nint_yields(garbled)
    gap = tmp_path / "gap.csv"
    gap.write_text("".join(line + "\n" for line in SWEEPS_NINT.read_text().splitlines()
                           if not line.startswith("yield_nint,ss,nint,4,")))
    yields, made = datasheet.read_nint_yields(gap)
    with pytest.raises(DatasheetError, match="misses counts"):
        datasheet.resolution_text(yields, made, 0.99)


def test_page_without_pin_row_fails(tmp_path):
    path = tmp_path / "page.md"
    path.write_text((CASES / "datasheet_page.md").read_text().replace("`nint3` to `nint0`", "`nint`"))
    status = datasheet.main(["--run", str(RUN), "--config", CONFIG, "--core-run", str(CORE_RUN),
                             "--core-config", CORE_CONFIG, "--sweeps", str(SWEEPS_NINT), "--datasheet", str(path)])
    assert status == 1


def test_status_never_reads_met_without_a_value():
    report = {"checks": {"spec": {"items": [{"name": "row", "status": "pass", "text": ""}], "notes": []}}}
    with pytest.raises(DatasheetError):
        datasheet.status(spec(max=1), report, None)
    report["checks"]["spec"]["items"] = []
    assert datasheet.status(spec(max=1), report, None) == "not run"
    assert datasheet.status({**spec(max=1), "stretch": True}, report, None) == "not run"


def test_page_without_markers_fails(tmp_path):
    path = tmp_path / "page.md"
    path.write_text("# Page\n\nNo markers.\n")
    status = datasheet.main(["--run", str(RUN), "--config", CONFIG, "--core-run", str(CORE_RUN),
                             "--core-config", CORE_CONFIG, "--datasheet", str(path)])
    assert status == 1
    assert path.read_text() == "# Page\n\nNo markers.\n"


def test_report_of_another_configuration_fails(tmp_path):
    path = tmp_path / "page.md"
    shutil.copy(CASES / "datasheet_page.md", path)
    status = datasheet.main(["--run", str(CORE_RUN), "--config", CONFIG, "--core-run", str(CORE_RUN),
                             "--core-config", CORE_CONFIG, "--datasheet", str(path)])
    assert status == 1


# Figures read for the curves

def test_parse_figures():
    text = "Circuit: x\nt_valid             =  1.475310e-05\ncorrect = 1\nvd1_mv = -150.5\nnote = text\n"
    assert plots.parse_figures(text, "log") == {"correct": 1.0, "vd1_mv": -150.5}
    with pytest.raises(DatasheetError, match="twice"):
        plots.parse_figures("vd1_mv = 1\nvd1_mv = 2\n", "log")
    with pytest.raises(DatasheetError):
        plots.parse_figures("vd1_mv = nan\n", "log")


def test_transfer_points_are_read_1_at_nint_8_only():
    rows = datasheet.read_values(RUN / "spec" / "values.csv")
    points = sorted(plots.transfer_points(RUN, rows))
    assert points == [("ss", 0.0, 2.0, 160.0), ("ss", 58.0, -2.0, -140.0),
                      ("tt", 0.0, -2.0, -150.0), ("tt", 0.0, 2.0, 180.0)]


def test_parasitic_points():
    rows = datasheet.read_values(RUN / "spec" / "values.csv")
    assert plots.parasitic_points(RUN, rows, "parasitic") == {"tt": (418.7, 418.8, 0.03), "ff": (525.0, 510.0, 2.94)}
    assert plots.parasitic_points(RUN, rows, "parasitic_58") == {"tt": (400.0, 400.3, 0.08)}


def test_margin_takes_the_smallest_ss_signal_less_threshold():
    rows = datasheet.read_values(RUN / "spec" / "values.csv")
    assert plots.margin_at_ss(RUN, rows) == pytest.approx(1.55 - 1.14)
    assert plots.margin_at_ss(RUN, list(reversed(rows))) == pytest.approx(1.55 - 1.14)


def test_run_folder_missing_fails():
    with pytest.raises(DatasheetError, match="no run.log"):
        plots.run_figures(RUN, "classify", "ff base_ff=0 delta_ff=2", ["vd1_mv"])
    with pytest.raises(DatasheetError, match="no vd484_mv"):
        plots.run_figures(RUN, "classify", "tt base_ff=0 delta_ff=2", ["vd484_mv"])


def test_offset_samples():
    found = plots.offset_samples(CASES / "datasheet_mismatch", ["offset_0_ff", "offset_58_ff"])
    assert found == {"offset_0_ff": [0.15, 0.27], "offset_58_ff": [0.31, 0.42]}
    with pytest.raises(DatasheetError, match="no tap_error_pct"):
        plots.offset_samples(CASES / "datasheet_mismatch", ["tap_error_pct"])
    with pytest.raises(DatasheetError, match="no per-sample runs"):
        plots.offset_samples(CASES / "datasheet_no_such_folder", ["offset_0_ff"])


def test_sweeps_read_back():
    records = plots.read_sweeps(CASES / "datasheet_sweeps.csv")
    assert plots.sweep(records, "transfer", "tt", "delta_ff", "vd_mv", base_ff=0.0) == (
        [-2.0, 0.0, 2.0], [-192.0, 0.0, 192.0])
    assert plots.sweep(records, "parasitic", "tt", "cp_ff", "vd_mv") == ([121.0, 484.0], [480.0, 450.0])
    assert plots.sweep(records, "transfer", "ss", "delta_ff", "vd_mv") == ([], [])
    assert plots.sweeps_label(CASES / "datasheet_sweeps.csv") == "model sweeps of 2026-12-22 12:00 UTC"


def test_sweeps_missing_or_failed_fail():
    with pytest.raises(DatasheetError, match="make model-sweeps"):
        plots.read_sweeps(CASES / "datasheet_no_such_sweeps.csv")
    with pytest.raises(DatasheetError, match="failed at ss"):
        plots.read_sweeps(CASES / "datasheet_sweeps_failed.csv")
    with pytest.raises(DatasheetError, match="header"):
        plots.read_sweeps(CASES / "datasheet_values_bad_header.csv")


def test_plot_without_a_model_curve_fails(tmp_path):
    records = [record for record in plots.read_sweeps(CASES / "datasheet_sweeps.csv")
               if record["section"] != "transfer"]
    with pytest.raises(DatasheetError, match="no transfer curve"):
        plots.plot_transfer(records, [("tt", 0.0, 2.0, 180.0)], tmp_path / "transfer.png", "test")
    assert not (tmp_path / "transfer.png").exists()


# Timing diagram

def test_first_rise_known_answer():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    levels = [1.8, 0.0, 0.0, 1.8, 1.8, 0.0, 1.8]
    assert plots.first_rise(times, levels, 0.9, 0.0) == 3.0
    assert plots.first_rise(times, levels, 0.9, 3.0) == 6.0
    with pytest.raises(DatasheetError):
        plots.first_rise(times, levels, 0.9, 6.0)


def test_deck_gets_its_waveform_written():
    deck = "* title\nv1 a 0 1\n.control\nset num_threads=1\nsave v(a)\nrun\necho \"x = 1\"\n.endc\n.end\n"
    lines = plots.deck_with_waveform(deck, "wave.txt").splitlines()
    assert lines[lines.index(".control") + 1].startswith("save v(clk) v(start)")
    after_run = lines[lines.index("run") + 1:lines.index("run") + 4]
    assert after_run[:2] == ["set wr_singlescale", "set wr_vecnames"]
    assert after_run[2] == "wrdata wave.txt " + " ".join(plots.WAVE_VECTORS)
    assert lines[-3:] == ['echo "x = 1"', ".endc", ".end"]
    with pytest.raises(DatasheetError):
        plots.deck_with_waveform("* title\n.end\n", "wave.txt")


def test_rerun_must_print_the_run_figures():
    original = {"correct": 1.0, "vd1_mv": 182.682, "idd_ua": 85.7822}
    assert plots.differing_figures(original, dict(original)) == []
    assert plots.differing_figures(original, {**original, "idd_ua": 87.3591}) == ["idd_ua"]
    assert plots.differing_figures(original, {"correct": 1.0, "idd_ua": 85.7822}) == ["vd1_mv"]
    assert plots.differing_figures({}, original) == ["no figure in the run"]


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "wave.txt"
    header = " ".join(["time"] + plots.WAVE_VECTORS)
    path.write_text(header + "\n" + "0 " * len(plots.WAVE_VECTORS) + "\n")
    with pytest.raises(DatasheetError, match="columns"):
        plots.read_wave(path)
    path.write_text("time v(clk)\n0 0\n")
    with pytest.raises(DatasheetError, match="columns"):
        plots.read_wave(path)
    with pytest.raises(DatasheetError, match="no waveform"):
        plots.read_wave(tmp_path / "none.txt")
