"""Datasheet tables from a sign-off run's values"""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


def test_values_group_by_row_in_order():
    values = datasheet.read_values(CASES / "values.csv")
    assert [value for _, value, _ in values["bandwidth"]] == [458.0, 443.0, 510.3]
    assert values["sigma_iq"] == [("tt, sigma of 20 samples", 0.51, "deg")]


def test_garbled_value_and_wrong_header_fail():
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.read_values(CASES / "garbled.csv")
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.read_values(CASES / "short_header.csv")
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.read_values(CASES / "missing.csv")


def test_corner_columns_span_least_to_greatest_either_order():
    values = datasheet.read_values(CASES / "values.csv")
    cells = datasheet.by_corner(values["bandwidth"])
    assert cells == {"tt": "458 to 510.3", "ss_hot": "443", "ff_cold": ""}
    cells = datasheet.by_corner(list(reversed(values["bandwidth"])))
    assert cells["tt"] == "458 to 510.3"


def test_samples_counted_by_sample_not_by_value():
    values = datasheet.read_values(CASES / "values.csv")
    assert datasheet.by_corner(values["quadrature"])["tt"] == "87.9 to 92.1 (2 samples)"
    assert datasheet.by_corner(values["sigma_iq"])["tt"] == "0.51 (σ of 20 samples)"


def test_unknown_place_fails():
    with pytest.raises(datasheet.DatasheetError, match="unknown place"):
        datasheet.by_corner([("sf_hot", 1.0, "")])


def test_limits_and_sources():
    assert datasheet.limit({"name": "a", "min": 375, "max": 625}) == "375 to 625"
    assert datasheet.limit({"name": "a", "min": 50}) == "≥ 50"
    assert datasheet.limit({"name": "a", "max": -40}) == "≤ -40"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.limit({"name": "a"})
    row = {"figure": "model.bandwidth_khz", "about": "unity-gain frequency after trim (model)"}
    assert datasheet.source(row) == "``model``, model"
    assert datasheet.source({"figure": "logic.cases", "about": "cases run"}) == "``logic``"


def test_status_comes_from_signoff_and_a_passed_row_needs_a_figure(tmp_path):
    report = {"verdict": "OPEN", "checks": {
        "spec": {"items": [{"name": "bandwidth", "status": "pass", "text": "443 kHz"},
                           {"name": "slack", "status": "fail", "text": "no figure"}]},
        "goals": {"items": []}}}
    (tmp_path / "report.json").write_text(json.dumps(report))
    verdict, status = datasheet.read_status(tmp_path / "report.json")
    assert verdict == "OPEN"
    rows = [{"name": "bandwidth", "figure": "model.bandwidth_khz", "min": 375, "max": 625, "unit": "kHz",
             "about": "after trim (model)"},
            {"name": "slack", "figure": "flow.slack_ns", "min": 0, "unit": "ns", "about": "routed logic"}]
    values = {"bandwidth": [("tt", 458.0, "kHz")]}
    lines = datasheet.table_lines("abalun", rows, values, status)
    assert lines[0][-1] == "met" and lines[0][2] == "458"
    assert lines[1][-1] == "not measured"
    with pytest.raises(datasheet.DatasheetError, match="passed with no figure"):
        datasheet.table_lines("abalun", rows[:1], {}, status)


def test_report_without_goals_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": {"spec": {"items": []}}}))
    with pytest.raises(datasheet.DatasheetError, match="no goals"):
        datasheet.read_status(tmp_path / "report.json")


def test_every_row_has_a_title():
    for configuration, files in datasheet.CONFIGURATIONS.items():
        assert datasheet.read_rows(configuration, files)
