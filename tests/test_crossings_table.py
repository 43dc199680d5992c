import json
import sys
import tomllib

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))

import crossings_table  # noqa: E402

CONFIG = tomllib.loads((ROOT / "crossings" / "crossings.toml").read_text())


def fake_run(build, crossing, netlists, report=None):
    out = build / "signoff" / f"crossings-{crossing}"
    (out / "netlists").mkdir(parents=True)
    for name in netlists:
        (out / "netlists" / name).write_text("* netlist\n")
    report = report or {"verdict": "FAIL", "checks": {"spec": {"items": [], "seconds": 190}}, "inputs": {}}
    (out / "report.json").write_text(report if isinstance(report, str) else json.dumps(report))


def source_paragraph(config, build, monkeypatch):
    monkeypatch.setattr(crossings_table, "BUILD", build)
    text = crossings_table.document("crossings/crossings.toml", config)
    return text.split("\n\n")[2]


def test_configuration_runs_the_extracted_core():
    assert crossings_table.drawn_cells(CONFIG) == ["rdo_integrator"]


def test_extracted_core_before_any_run(tmp_path, monkeypatch):
    text = source_paragraph(CONFIG, tmp_path, monkeypatch)
    assert "extracted layout of `rdo_integrator`" in text
    assert "No crossing has run on it yet" in text


def test_extracted_core_from_the_runs(tmp_path, monkeypatch):
    for crossing in ("ss_1v62_85c", "ff_rchigh_1v98_85c"):
        fake_run(tmp_path, crossing, ["rdo_integrator.spice", "rdo_bias.schematic.spice"])
    text = source_paragraph(CONFIG, tmp_path, monkeypatch)
    assert "extracted layout of `rdo_integrator`" in text
    assert "rdo_bias" not in text
    assert "not run" not in text and "yet" not in text


@pytest.mark.parametrize("schematic_at", ["ss_1v62_85c", "ff_rchigh_1v98_85c"])
def test_a_crossing_on_the_schematic_core_is_named(tmp_path, monkeypatch, schematic_at):
    for crossing in ("ss_1v62_85c", "ff_rchigh_1v98_85c"):
        core = "rdo_integrator.schematic.spice" if crossing == schematic_at else "rdo_integrator.spice"
        fake_run(tmp_path, crossing, [core, "rdo_bias.schematic.spice"])
    text = source_paragraph(CONFIG, tmp_path, monkeypatch)
    assert "extracted layout of" not in text
    assert f"`rdo_integrator` was simulated from its schematic at {schematic_at}." in text


def test_schematic_only_configuration(tmp_path, monkeypatch):
    config = {key: value for key, value in CONFIG.items() if key != "cell"}
    text = source_paragraph(config, tmp_path, monkeypatch)
    assert text.startswith("Every figure here is from the schematic netlists")


def test_garbled_report_fails(tmp_path, monkeypatch):
    fake_run(tmp_path, "ss_1v62_85c", ["rdo_integrator.spice"], report="{verdict")
    with pytest.raises(json.JSONDecodeError):
        source_paragraph(CONFIG, tmp_path, monkeypatch)
