# ----------------------------------------------------------------------------
# test_characteristics.py   Datasheet table against a made-up report
# ----------------------------------------------------------------------------

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("characteristics", ROOT / "bench" / "characteristics.py")
characteristics = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characteristics)

MeasureError = characteristics.MeasureError

REPORT = {"checks": {"spec": {
    "items": [
        {"name": "bandwidth", "text": "521.404 kHz (at least 400) at ss; 5 values from 521.4 to 927.17"},
        {"name": "offset_trimmed", "text": "0.182002 mV (at most 0.5) at tt temp=-40 vdd=3.0 sample 9; 40 values"},
        {"name": "corners", "text": "tt, ss"},
    ],
    "notes": ["stretch row cmrr_cm_gain, met on the schematic: -86.03556 uV/V (at least -316, at most 316) "
              "at tt, 3sigma of 10 samples; 2 values from -57.308 to 86.036",
              "idle_current: the specification states quiescent current at the typical corner"],
}}}

VALUES = """row,where,value,unit,netlist
bandwidth,tt,681.3,kHz,schematic
bandwidth,ss,521.4,kHz,schematic
offset_trimmed,tt temp=-40 vdd=3.0 sample 1,0.05,mV,schematic
offset_trimmed,tt temp=85 vdd=3.6 sample 1,0.15,mV,schematic
offset_trimmed,tt temp=85 vdd=3.6 sample 2,0.10,mV,schematic
"""


def write(path, text):
    path.write_text(text)
    return path


def test_report_gives_value_unit_and_place(tmp_path):
    results = characteristics.read_results(write(tmp_path / "report.json", json.dumps(REPORT)))
    assert results["bandwidth"] == {"value": 521.404, "unit": "kHz", "where": "ss"}
    assert results["offset_trimmed"]["where"] == "tt temp=-40 vdd=3.0 sample 9"
    assert results["cmrr_cm_gain"]["value"] == pytest.approx(-86.03556)
    assert results["cmrr_cm_gain"]["where"] == "tt, 3sigma of 10 samples"
    assert "corners" not in results and "idle_current" not in results


@pytest.mark.parametrize("text", ["", "{}", '{"checks": {"spec": {}}}', "not json"])
def test_garbled_report_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        characteristics.read_results(write(tmp_path / "report.json", text))


def test_typical_is_the_median_at_tt(tmp_path):
    typical = characteristics.read_typical(write(tmp_path / "values.csv", VALUES))
    assert typical["bandwidth"] == pytest.approx(681.3)
    assert typical["offset_trimmed"] == pytest.approx(0.10)


def test_garbled_values_fail(tmp_path):
    with pytest.raises(MeasureError):
        characteristics.read_typical(write(tmp_path / "values.csv", VALUES.replace("681.3", "x")))
    with pytest.raises(MeasureError):
        characteristics.read_typical(tmp_path / "absent.csv")


def test_limits_are_written_as_the_rows_give_them():
    assert characteristics.limit_text({"min": 400}) == "≥ 400"
    assert characteristics.limit_text({"max": 0.5}) == "≤ 0.5"
    assert characteristics.limit_text({"min": 19.8, "max": 20.2}) == "19.8 to 20.2"
    assert characteristics.limit_text({}) == "reported"


def test_table_with_a_row_missing_fails(tmp_path):
    results = characteristics.read_results(write(tmp_path / "report.json", json.dumps(REPORT)))
    with pytest.raises(MeasureError):
        characteristics.table_text(results, {}, characteristics.spec_rows(), "a run")
