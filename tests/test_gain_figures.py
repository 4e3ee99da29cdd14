# ----------------------------------------------------------------------------
# test_gain_figures.py   Gain-trim figures on made-up runs
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from recalsense import measure
from recalsense.measure import MeasureError
from test_integration import write_table
from test_post import figures, run

CODES = np.arange(64)


def r2(step=160.0, carry=0.0, at=32):
    """R2 with its path: 400 kOhm at code 0, one step a code, carry added from code at."""
    return 400e3 + step * CODES + carry * (CODES >= at)


# ---------------------------------------------------------------- step and DNL

def test_step_known_answer():
    step, dnl, span = measure.gain_step_figures(CODES, r2())
    middle = 400e3 + 160 * 32
    assert step == pytest.approx(160 / middle * 100, rel=1e-9)
    assert dnl == pytest.approx(0, abs=1e-9)
    assert span == pytest.approx(160 * 63 / middle * 100, rel=1e-9)


@pytest.mark.parametrize("at", [8, 32, 56])
def test_a_wide_carry_is_the_largest_step(at):
    step, dnl, _ = measure.gain_step_figures(CODES, r2(carry=80.0, at=at))
    average = (160 * 63 + 80) / 63
    assert dnl == pytest.approx(240 / average - 1, rel=1e-9)
    assert step == pytest.approx(240 / (400e3 + 160 * 32 + 80 * (32 >= at)) * 100, rel=1e-9)


def test_a_step_backwards_reads_more_than_one_lsb():
    _, dnl, _ = measure.gain_step_figures(CODES, r2(carry=-320.0))
    assert dnl > 1


def test_falling_r2_fails():
    with pytest.raises(MeasureError):
        measure.gain_step_figures(CODES, r2(step=-160.0))


@pytest.mark.parametrize("codes, values", [(CODES[:-1], r2()[:-1]), (CODES[::-1], r2()),
                                           (CODES, np.where(CODES == 5, np.nan, r2())), (CODES, [])])
def test_short_reversed_or_garbled_sweeps_fail(codes, values):
    with pytest.raises(MeasureError):
        measure.gain_step_figures(codes, values)


# ---------------------------------------------------------------- span, linearity, share

@pytest.mark.parametrize("low, high, expected", [(19.7, 20.3, 1.5), (19.9, 20.5, 0.5), (19.5, 20.1, 0.5)])
def test_span_is_the_smaller_reach(low, high, expected):
    assert measure.span_around(low, high) == pytest.approx(expected, rel=1e-9)


def test_span_that_misses_twenty_is_negative():
    assert measure.span_around(20.1, 20.5) == pytest.approx(-0.5, rel=1e-9)


@pytest.mark.parametrize("low, high", [(float("nan"), 20.2), (19.8, 0.0)])
def test_span_of_a_bad_gain_fails(low, high):
    with pytest.raises(MeasureError):
        measure.span_around(low, high)


def test_linearity_known_answer():
    vin = np.linspace(0, 0.1, 11)
    bow = 1e-3 * np.sin(math.pi * vin / 0.1)
    vout = 0.5 + 20 * vin + bow
    line_low, line_high = 1e-3 * math.sin(math.pi * 0.1), 1e-3 * math.sin(math.pi * 0.9)
    expected = max(abs(bow - line_low))
    assert line_low == pytest.approx(line_high)
    assert measure.linearity_pct(vin, vout) == pytest.approx(expected / 2 * 100, rel=1e-6)


def test_linearity_of_a_straight_line_is_zero_in_either_order():
    vin = np.linspace(0, 0.1, 6)
    assert measure.linearity_pct(vin, 0.5 + 20.1 * vin) == pytest.approx(0, abs=1e-9)
    assert measure.linearity_pct(vin[::-1], (0.5 + 20.1 * vin)[::-1]) == pytest.approx(0, abs=1e-9)


def test_linearity_needs_the_tester_points():
    vin = np.linspace(0.02, 0.1, 5)
    with pytest.raises(MeasureError):
        measure.linearity_pct(vin, 20 * vin)


def test_share_is_the_largest_ratio_in_either_order():
    whole = np.array([-1.2, -0.8, 0.5])
    part = np.array([-120e-6, -160e-6, 50e-6])
    assert measure.share_pct(part, whole) == pytest.approx(0.02, rel=1e-9)
    assert measure.share_pct(part[::-1], whole[::-1]) == pytest.approx(0.02, rel=1e-9)


@pytest.mark.parametrize("part, whole", [([1e-4, 2e-4], [1.0]), ([1e-4], [1e-5]), ([float("inf")], [1.0])])
def test_share_of_bad_drops_fails(part, whole):
    with pytest.raises(MeasureError):
        measure.share_pct(part, whole)


# ---------------------------------------------------------------- post

def gainstep_run(folder, rp, rn):
    write_table(folder / "gainstep.dat", {"v-sweep": CODES, "rp": rp, "rn": rn,
                                          "pathp": rp - 398e3, "pathn": rn - 398e3})


@pytest.mark.parametrize("worse", ["rp", "rn"])
def test_gainstep_takes_the_worse_half(monkeypatch, tmp_path, capsys, worse):
    halves = {"rp": r2(), "rn": r2()}
    halves[worse] = r2(carry=80.0)
    gainstep_run(tmp_path, halves["rp"], halves["rn"])
    assert run(monkeypatch, tmp_path, "gainstep") == 0
    found = figures(capsys)
    assert found["dnl_max_lsb"] == pytest.approx(240 / ((160 * 63 + 80) / 63) - 1, rel=1e-5)
    assert found["step_max_pct"] == pytest.approx(240 / (400e3 + 160 * 32 + 80) * 100, rel=1e-5)
    assert found["halves_pct"] == pytest.approx(80 / (400e3 + 160 * 32) * 100, rel=1e-3)


def test_gainstep_without_a_half_fails(monkeypatch, tmp_path):
    write_table(tmp_path / "gainstep.dat", {"v-sweep": CODES, "rp": r2()})
    assert run(monkeypatch, tmp_path, "gainstep") == 1


def gaincode_run(folder, gains, share=(1e-4, 1.0), bow=0.0, skip=None):
    lines = ["raw zero 0.5"]
    for code, gain in gains.items():
        lines += [f"raw in{code} 0.09", f"raw out{code} {0.5 + gain * 0.09}"]
    (folder / "run.log").write_text("\n".join(line for line in lines if line != skip) + "\n")
    for pick in (0, 7):
        write_table(folder / f"gaincode_share{pick}", {"v-sweep": [0.3, 0.35], "gn": [share[0]] * 2,
                                                       "tn": [share[1]] * 2, "gp": [share[0] / 2] * 2,
                                                       "tp": [share[1]] * 2})
    vin = np.linspace(0, 0.1, 6)
    for code in (0, 63):
        for side in ("low", "top"):
            vout = 0.5 + 20 * vin + (bow if (code, side) == (63, "top") else 0) * np.sin(math.pi * vin / 0.1)
            write_table(folder / f"gaincode_{side}{code}", {"v-sweep": vin, "vin": vin, "vo": vout})


def test_gaincode_known_answer(monkeypatch, tmp_path, capsys):
    gaincode_run(tmp_path, {0: 19.75, 31: 19.992, 32: 20.0, 63: 20.22}, bow=1e-3)
    assert run(monkeypatch, tmp_path, "gaincode") == 0
    found = figures(capsys)
    assert found["span_min_pct"] == pytest.approx(1.1, rel=1e-4)
    assert found["carry_step_pct"] == pytest.approx(0.04, rel=1e-3)
    assert found["share_pct"] == pytest.approx(0.01, rel=1e-4)
    assert found["linearity_pct"] > 0.03


def test_gaincode_without_a_reading_fails(monkeypatch, tmp_path):
    gaincode_run(tmp_path, {0: 19.75, 31: 19.992, 32: 20.0, 63: 20.22}, skip="raw in63 0.09")
    assert run(monkeypatch, tmp_path, "gaincode") == 1
