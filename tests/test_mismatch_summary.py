# ----------------------------------------------------------------------------
# test_mismatch_summary.py   Mismatch record statistics
# ----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("mismatch_summary", ROOT / "bench" / "mismatch_summary.py")
summary = importlib.util.module_from_spec(spec)
spec.loader.exec_module(summary)

HEAD = "row,where,value,unit,netlist\n"


def record_file(folder, lines):
    path = folder / "values.csv"
    path.write_text(HEAD + "".join(line + "\n" for line in lines))
    return path


def test_statistics_of_a_known_record():
    figures = summary.statistics([1.0, 2.0, 3.0, 4.0], (None, 3.5))
    assert figures["mean"] == pytest.approx(2.5)
    assert figures["sigma"] == pytest.approx(math.sqrt(5 / 3))
    assert figures["worst"] == 4.0
    assert figures["outside"] == 1
    assert figures["high3"] == pytest.approx(2.5 + 3 * math.sqrt(5 / 3))


@pytest.mark.parametrize("values", [[71.0, 90.0, 69.5, 80.0], [69.5, 80.0, 90.0, 71.0]])
def test_worst_of_a_minimum_row_in_either_order(values):
    figures = summary.statistics(values, (70, None))
    assert figures["worst"] == 69.5
    assert figures["outside"] == 1


def test_worst_of_a_two_sided_row_is_farthest_from_the_mean():
    assert summary.statistics([-100.0, 10.0, 20.0, 330.0], (-316, 316))["worst"] == 330.0


def test_record_groups_samples_by_row_and_point(tmp_path):
    path = record_file(tmp_path, [
        "offset_trimmed,tt temp=-40 vdd=3.0 sample 1,0.1,mV,schematic",
        "offset_trimmed,tt temp=-40 vdd=3.0 sample 2,0.2,mV,schematic",
        "offset_trimmed,tt temp=85 vdd=3.6 sample 1,0.3,mV,schematic",
        "cmrr_dc,tt sample 1,80,dB,schematic",
        "bandwidth,tt,800,kHz,schematic",
    ])
    record = summary.read_record(path)
    assert record[("offset_trimmed", "tt temp=-40 vdd=3.0")] == [0.1, 0.2]
    assert record[("cmrr_dc", "tt")] == [80.0]
    assert ("bandwidth", "tt") not in record


def test_garbled_value_fails(tmp_path):
    path = record_file(tmp_path, ["cmrr_dc,tt sample 1,eighty,dB,schematic"])
    with pytest.raises(summary.SummaryError):
        summary.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(summary.SummaryError):
        summary.read_record(tmp_path / "values.csv")
    assert summary.main([str(tmp_path / "values.csv")]) == 1


def test_record_without_samples_fails(tmp_path):
    with pytest.raises(summary.SummaryError):
        summary.read_record(record_file(tmp_path, ["bandwidth,tt,800,kHz,schematic"]))


def test_limits_come_from_the_configurations():
    bounds = summary.limits()
    assert bounds["cmrr_dc"] == (70, None)
    assert bounds["offset_trimmed"] == (None, 0.5)
