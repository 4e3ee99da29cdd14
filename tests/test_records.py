# ----------------------------------------------------------------------------
# test_records.py   Mismatch record readers on made-up logs
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from recalsense import records                                        # noqa: E402
from recalsense.measure import MeasureError                           # noqa: E402

# A search that ends on the neighbour compare, 62 against 63
TRIM_LOG = (Path(__file__).parent / "cases" / "trim_command.log").read_text()

OFFSETS = {0: -10.0e-3, 1: -9.8e-3, 2: -9.6e-3, 4: -9.2e-3, 8: -8.4e-3, 16: -6.8e-3, 32: -3.6e-3,
           64: 2.8e-3, 63: 2.5e-3, 127: 15.4e-3}


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def dac_log(offsets):
    return "".join(f"raw offset_{code} {value:.6g}\n" for code, value in offsets.items())


# ---------------------------------------------------------------- trim

def test_trim_log_gives_signed_input_offsets(tmp_path):
    log = records.read_trim_log(write(tmp_path / "command.log", TRIM_LOG))
    assert log.code == 63
    assert log.nominal == pytest.approx(0.295e-3)
    assert log.trimmed == pytest.approx(0.08e-3)
    assert log.at_point == pytest.approx(-0.15e-3)
    assert log.untrimmed == pytest.approx(0.05e-3)


@pytest.mark.parametrize("old, new", [
    ("trim: found code 63, saturated False\n", ""),                        # no found code
    ("-3.0000 mV", "-3.O000 mV"),                                          # garbled number
    ("-3.0000 mV", "nan mV"),                                              # not finite
    ("trim: code  64  vout-vref    +1.0000 mV\n", ""),                     # untrimmed line missing
    ("trim: code  64  vout-vref    +1.0000 mV", "trim: code  65  vout-vref    +1.0000 mV"),
    ("found code 63", "found code 61"),                                    # never read in the search
    ("code  48  vout-vref   -55.0000", "code  32  vout-vref   -55.0000"),  # code read twice
    ("trim: code  63  vout-vref    -3.0000 mV", "trim: failed: no convergence"),
    (TRIM_LOG, ""),                                                        # empty
])
def test_garbled_trim_log_fails(tmp_path, old, new):
    assert old in TRIM_LOG
    with pytest.raises(MeasureError):
        records.read_trim_log(write(tmp_path / "command.log", TRIM_LOG.replace(old, new)))


def test_missing_trim_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        records.read_trim_log(tmp_path / "command.log")


# ---------------------------------------------------------------- dac

def test_dac_log_is_read_in_volts(tmp_path):
    offsets = records.read_dac_log(write(tmp_path / "run.log", "noise\n" + dac_log(OFFSETS)))
    assert offsets == pytest.approx(OFFSETS)


@pytest.mark.parametrize("old, new", [
    ("raw offset_63 ", "offset_63 "),       # code missing
    ("raw offset_8 ", "raw offset_8 x"),    # garbled number
    ("raw offset_8 -0.0084", "raw offset_8"),
])
def test_garbled_dac_log_fails(tmp_path, old, new):
    text = dac_log(OFFSETS)
    assert old in text
    with pytest.raises(MeasureError):
        records.read_dac_log(write(tmp_path / "run.log", text.replace(old, new)))


def test_missing_dac_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        records.read_dac_log(tmp_path / "run.log")
