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
              "idle_current: the specification states quiescent current at the typical corner",
              "stretch row psrr_dc, measured on the schematic: 80.2584 dB (no limit) at tt; 5 values from 69.009 to 80.418"],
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
    assert results["bandwidth"] == {"value": 521.404, "unit": "kHz", "where": "ss", "range": (521.4, 927.17)}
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


# ---------------------------------------------------------------- crossings and stamps

CROSSING_VALUES = """row,where,value,unit,netlist
bandwidth,ff_hot_lv_rchigh,508.2,kHz,schematic
bandwidth,ff_cold_hv,702.0,kHz,schematic
noise_100k,ff_hot_lv_rchigh,35.2,nV/rtHz,schematic
"""

LIMITS = {"bandwidth": {"min": 400}, "noise_100k": {"max": 40}, "function_typical": {"min": 19.8, "max": 20.2},
          "offset_untrimmed": {"statistic": "sigma", "stretch": True}}


@pytest.mark.parametrize("text", ["0123456789ab\n", "0123456789ab-dirty\n"])
def test_stamp_is_read(tmp_path, text):
    assert characteristics.read_stamp(write(tmp_path / "commit", text)) == text.strip()


@pytest.mark.parametrize("text", ["", "not a commit\n", "0123456789ab extra\n"])
def test_garbled_stamp_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        characteristics.read_stamp(write(tmp_path / "commit", text))


def test_missing_stamp_fails(tmp_path):
    with pytest.raises(MeasureError):
        characteristics.read_stamp(tmp_path / "commit")


def test_crossings_take_the_worst_value_and_place(tmp_path):
    results = {"bandwidth": {"value": 521.4, "unit": "kHz", "where": "ss"},
               "noise_100k": {"value": 30.4, "unit": "nV/rtHz", "where": "ff"}}
    crossings = characteristics.read_crossings(write(tmp_path / "values.csv", CROSSING_VALUES))
    merged = characteristics.merge_crossings(results, crossings, LIMITS)
    assert merged["bandwidth"]["value"] == 508.2 and merged["bandwidth"]["where"] == "ff_hot_lv_rchigh"
    assert merged["noise_100k"]["value"] == 35.2
    assert results["bandwidth"]["value"] == 521.4


def test_crossings_better_than_the_corners_change_nothing(tmp_path):
    results = {"bandwidth": {"value": 480.0, "unit": "kHz", "where": "ss"},
               "noise_100k": {"value": 36.0, "unit": "nV/rtHz", "where": "ff"}}
    crossings = characteristics.read_crossings(write(tmp_path / "values.csv", CROSSING_VALUES))
    merged = characteristics.merge_crossings(results, crossings, LIMITS)
    assert merged == results


@pytest.mark.parametrize("row, low, high, worst", [
    ("bandwidth", 500.0, 600.0, 500.0),
    ("noise_100k", 30.0, 35.0, 35.0),
    ("function_typical", 19.95, 20.1, 20.1),
])
def test_worse_picks_by_the_limit_in_both_orders(row, low, high, worst):
    spec = LIMITS[row]
    assert characteristics.worse(spec, (low, "a"), (high, "b"))[0] == worst
    assert characteristics.worse(spec, (high, "b"), (low, "a"))[0] == worst


def test_statistic_rows_keep_their_corner_figure():
    results = {"offset_untrimmed": {"value": 0.6, "unit": "mV", "where": "tt"}}
    merged = characteristics.merge_crossings(results, {"offset_untrimmed": [(3.0, "ff_cold_hv")]}, LIMITS)
    assert merged["offset_untrimmed"]["value"] == 0.6


@pytest.mark.parametrize("text", ["", "row,where,value\nbandwidth,ss,fast\n"])
def test_garbled_crossings_fail(tmp_path, text):
    with pytest.raises(MeasureError):
        characteristics.read_crossings(write(tmp_path / "values.csv", text))


def test_reported_row_in_the_table(tmp_path):
    results = characteristics.read_results(write(tmp_path / "report.json", json.dumps(REPORT)))
    assert results["psrr_dc"]["range"] == (69.009, 80.418)
    limits = {"psrr_dc": {"stretch": True, "unit": "dB"}}
    rows = (("psrr_dc", "PSRR at DC", characteristics.EXTRACTED),)
    text = characteristics.table_text(results, {"psrr_dc": 80.26}, limits, "a run", rows)
    assert "69.01 to 80.42" in text and "every corner" in text and "reported" in text
    del results["psrr_dc"]["range"]
    with pytest.raises(MeasureError):
        characteristics.table_text(results, {}, limits, "a run", rows)
