import importlib.util
import json
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("datasheet", Path(__file__).resolve().parent.parent / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)


def run_folder(tmp_path, lines):
    folder = tmp_path / "flarix"
    (folder / "spec" / "trim" / "tt").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    (folder / "spec" / "trim" / "tt" / "trim_record.json").write_text(json.dumps({"code": 9}))
    (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"items": [
        {"name": "gain", "status": "pass", "text": ""}, {"name": "hd3", "status": "fail", "text": "", "pending": "why"}]}}}))
    return folder


def test_span_is_lowest_first_in_both_orders():
    assert datasheet.span([-1.25, -1.18]) == "-1.250 to -1.180"
    assert datasheet.span([-1.18, -1.25]) == "-1.250 to -1.180"
    assert datasheet.span([20.0]) == "20.00"


def test_trimmed_cell_carries_the_code(tmp_path):
    folder = run_folder(tmp_path, ["gain,tt,19.94,dB,schematic", "gain,ss_cold,20.0,dB,schematic"])
    entries = datasheet.values(folder)["gain"]
    assert datasheet.cell({"name": "gain"}, entries, "tt", datasheet.trim_codes(folder)) == "19.94, code 9"
    assert datasheet.verdicts(folder) == {"gain": "met", "hd3": "missed, pending"}


def test_trimmed_cell_without_a_trim_record_fails(tmp_path):
    folder = run_folder(tmp_path, ["gain,ss_cold,20.0,dB,schematic"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.cell({"name": "gain"}, datasheet.values(folder)["gain"], "ss_cold", datasheet.trim_codes(folder))


def test_garbled_value_fails(tmp_path):
    folder = run_folder(tmp_path, ["gain,tt,nineteen,dB,schematic"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(folder)


def test_missing_records_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(tmp_path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.verdicts(tmp_path)


def test_channel_rows_take_their_own_trim_codes(tmp_path):
    folder = run_folder(tmp_path, ["gain,tt,19.94,dB,schematic", "gain_1mhz,tt,19.98,dB,schematic"])
    (folder / "spec" / "trim_1mhz" / "tt").mkdir(parents=True)
    (folder / "spec" / "trim_1mhz" / "tt" / "trim_record.json").write_text(json.dumps({"code": 11}))
    measured = datasheet.values(folder)
    codes = datasheet.trim_codes(folder, datasheet.TRIM_BENCH["gain_1mhz"])
    assert datasheet.cell({"name": "gain_1mhz"}, measured["gain_1mhz"], "tt", codes) == "19.98, code 11"
    assert datasheet.cell({"name": "gain"}, measured["gain"], "tt", datasheet.trim_codes(folder)) == "19.94, code 9"
