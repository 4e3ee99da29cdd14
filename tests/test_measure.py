# ----------------------------------------------------------------------------
# test_measure.py   Bench figures against signals with known answers
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
import pytest

from recalsense import measure
from recalsense.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def one_pole(gain, pole, freq):
    return gain / np.sqrt(1 + (freq / pole) ** 2)


# ---------------------------------------------------------------- reading

def test_raw_values_are_read():
    text = "noise\nraw low_in1 0.005\nraw low_out1 6.0e-1\nlow = 3\n"
    assert measure.read_raw(text, ["low_in1", "low_out1"]) == {"low_in1": 0.005, "low_out1": 0.6}


@pytest.mark.parametrize("text", [
    "raw a 0.1\n",                    # b missing
    "raw a 0.1\nraw b abc\n",         # garbled number
    "raw a 0.1\nraw b nan\n",         # not finite
    "raw a 0.1\nraw a 0.2\nraw b 1\n",  # twice
    "raw a 0.1\nraw b\n",             # cut line
])
def test_raw_bad_input_fails(text):
    with pytest.raises(MeasureError):
        measure.read_raw(text, ["a", "b"])


def test_table_is_read(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text(" frequency mag\n 1.0e1 2.0\n 1.0e2 3.0\n")
    table = measure.read_table(path)
    assert list(table["mag"]) == [2.0, 3.0]


@pytest.mark.parametrize("body", ["", " frequency mag\n", " frequency mag\n 1 2\n 10 x\n",
                                  " frequency mag\n 1 2\n 10\n", " frequency mag\n 1 2\n 10 nan\n"])
def test_table_bad_input_fails(tmp_path, body):
    path = tmp_path / "t.dat"
    path.write_text(body)
    with pytest.raises(MeasureError):
        measure.read_table(path)


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "none.dat")


# ---------------------------------------------------------------- DC

def test_gain_error_known_answer():
    # slope 20.2 and 19.9: 1 % and 0.5 %
    points = [(0.005, 0.601, 0.105, 0.601 + 2.02), (0.005, 0.6, 0.105, 0.6 + 1.99)]
    assert measure.gain_error_pct(points) == pytest.approx(1.0)
    assert measure.gain_error_pct(points[::-1]) == pytest.approx(1.0)


def test_gain_error_catches_inverted_output():
    assert measure.gain_error_pct([(0.0, 2.5, 0.1, 0.5)]) == pytest.approx(200.0)


def test_gain_error_needs_points():
    with pytest.raises(MeasureError):
        measure.gain_error_pct([])
    with pytest.raises(MeasureError):
        measure.gain_error_pct([(0.1, 1.0, 0.1, 2.0)])


def test_cmrr_known_answer():
    # 3 V of common mode moves the output by 3 mV: Acm 1e-3, CMRR 20/1e-3 = 86 dB
    common = np.linspace(0.3, 3.3, 7)
    output = 1.5 + 1e-3 * (common - 0.3)
    assert measure.cmrr_db(common, output) == pytest.approx(20 * math.log10(2e4))
    assert measure.cmrr_db(common[::-1], output[::-1]) == pytest.approx(20 * math.log10(2e4))


def test_cmrr_bad_input_fails():
    with pytest.raises(MeasureError):
        measure.cmrr_db([1.0], [1.0])
    with pytest.raises(MeasureError):
        measure.cmrr_db([1.0, 1.0], [1.0, 1.1])


def test_common_mode_gain_sign_and_size():
    # 2.95 V of common mode moves the output by -2.95 mV: Acm -50 uV/V at the input
    common = np.linspace(0.35, 3.3, 60)
    output = 0.5 - 1e-3 * (common - 0.35)
    assert measure.common_mode_gain(common, output) == pytest.approx(-50e-6)
    assert measure.common_mode_gain(common[::-1], output[::-1]) == pytest.approx(-50e-6)
    assert measure.common_mode_gain(common, 1.0 - output) == pytest.approx(50e-6)
    assert measure.cmrr_db(common, output) == pytest.approx(20 * math.log10(2e4))


def test_common_mode_gain_takes_the_whole_spread():
    # a bow of 1 mV with equal ends still counts as 1 mV over 3 V
    common = np.linspace(0.3, 3.3, 31)
    output = 1.5 + 1e-3 * (1 - ((common - 1.8) / 1.5) ** 2)
    assert abs(measure.common_mode_gain(common, output)) == pytest.approx(1e-3 / 3 / 20)


def test_common_mode_gain_bad_input_fails():
    common = np.linspace(0.35, 3.3, 60)
    output = 0.5 + 1e-4 * common
    output[7] = np.nan
    with pytest.raises(MeasureError):
        measure.common_mode_gain(common, output)
    with pytest.raises(MeasureError):
        measure.common_mode_gain(common[:5], output[:4])
    with pytest.raises(MeasureError):
        measure.common_mode_gain([], [])


def test_span_codes_known_answer():
    # 0.2 mV a code below 64 and 0.25 mV above: 50 codes down, 40 codes up
    offsets = {0: -12.8e-3 + 0.3e-3, 64: 0.3e-3, 127: 0.3e-3 + 63 * 0.25e-3}
    assert measure.span_codes(offsets, 10e-3) == (14, 104)


def test_span_codes_round_to_the_nearest_code():
    # 10 mV is 45.4 codes below 64 and 45.6 codes above
    offsets = {0: -64 * 10e-3 / 45.4, 64: 0.0, 127: 63 * 10e-3 / 45.6}
    assert measure.span_codes(offsets, 10e-3) == (64 - 45, 64 + 46)


def test_span_codes_hold_at_the_ends():
    offsets = {0: -6.4e-3, 64: 0.0, 127: 6.3e-3}
    assert measure.span_codes(offsets, 10e-3) == (0, 127)


@pytest.mark.parametrize("offsets", [
    {0: -10e-3, 64: 0.0},                      # top code missing
    {0: 10e-3, 64: 0.0, 127: -10e-3},          # falling with the code
    {0: -10e-3, 64: 0.0, 127: float("nan")},   # not finite
    {0: -10e-3, 64: None, 127: 10e-3},         # no reading
    {0: -10e-3, 64: "0", 127: 10e-3},          # garbled
])
def test_span_codes_bad_input_fails(offsets):
    with pytest.raises(MeasureError):
        measure.span_codes(offsets, 10e-3)


def test_variation_known_answer():
    assert measure.variation_pct([10.0, 11.5, 10.5]) == pytest.approx(15.0)
    assert measure.variation_pct([11.5, 10.0]) == pytest.approx(15.0)
    with pytest.raises(MeasureError):
        measure.variation_pct([1.0, -1.0])


def test_dac_figures_from_case():
    case = json.loads((CASES / "dac_linear.json").read_text())
    offsets = {int(code): value for code, value in case["offsets_mv"].items()}
    span, step, dnl = measure.dac_figures(offsets)
    assert span == pytest.approx(case["span_mv"])
    assert step == pytest.approx(case["step_mv"])
    assert dnl == pytest.approx(case["dnl_max_lsb"], abs=1e-9)


def test_dac_swapped_msb_gives_large_dnl():
    step = 0.2
    offsets = {code: -12.7 + step * code for code in [0, 127, 63, 1, 2, 4, 8, 16, 32]}
    # MSB steered to the other node: code 64 lands 128 steps below code 0's slope
    offsets[64] = offsets[0] - 64 * step
    offsets[127] = offsets[63] - 64 * step
    with pytest.raises(MeasureError):
        measure.dac_figures(offsets)
    offsets[127] = -12.7 + step * 127
    _, _, dnl = measure.dac_figures(offsets)
    assert dnl > 100


def test_dac_missing_code_fails():
    with pytest.raises(MeasureError):
        measure.dac_figures({0: -10.0, 127: 10.0})


# ---------------------------------------------------------------- AC

FREQ = np.logspace(1, 8, 141)


def test_unity_gain_of_one_pole():
    # 100 dB, pole at 120 Hz: unity near 12 MHz
    magnitude = one_pole(1e5, 120.0, FREQ)
    assert measure.unity_gain(FREQ, magnitude) == pytest.approx(12e6, rel=0.01)
    assert measure.gain_bandwidth(FREQ, magnitude, 600e3) == pytest.approx(12e6, rel=0.01)


def test_unity_gain_never_crossing_fails():
    with pytest.raises(MeasureError):
        measure.unity_gain(FREQ, np.full(FREQ.size, 2.0))
    with pytest.raises(MeasureError):
        measure.gain_bandwidth(FREQ, np.full(FREQ.size, 2.0), 1e9)


def test_bandwidth_of_one_pole():
    magnitude = one_pole(20.0, 650e3, FREQ)
    assert measure.bandwidth(FREQ, magnitude) == pytest.approx(650e3, rel=0.01)


def test_loop_margins_of_two_poles():
    # T = 1e4 / ((1 + s/p1)(1 + s/p2)): crossover and margin worked by hand
    p1, p2 = 50.0, 2e6
    s = 1j * FREQ
    loop = 1e4 / ((1 + s / p1) * (1 + s / p2))
    crossover, margin, gain_margin = measure.loop_margins(FREQ, loop.real, loop.imag)
    # |T| = 1 where f^2 (1 + f^2/p2^2) = (1e4 p1)^2
    expected = math.sqrt((-p2**2 + math.sqrt(p2**4 + 4 * p2**2 * (1e4 * p1) ** 2)) / 2)
    assert crossover == pytest.approx(expected, rel=0.01)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected / p1) + math.atan(expected / p2)), abs=0.5)
    assert gain_margin > 20


def test_loop_margins_of_an_unstable_loop():
    p = 1e5
    s = 1j * FREQ
    loop = 1e3 / (1 + s / p) ** 3
    _, margin, gain_margin = measure.loop_margins(FREQ, loop.real, loop.imag)
    assert margin < 0
    assert gain_margin < 0


def test_middlebrook_with_ideal_injections():
    # An ideal source and load: the voltage injection alone is the loop gain
    tv = np.array([1e3, 10.0, 1.0 + 0.5j])
    ti = np.array([1e12, 1e12, 1e12])
    assert np.allclose(measure.middlebrook(tv, ti), tv, rtol=1e-6)
    assert np.allclose(measure.middlebrook(ti, tv), tv, rtol=1e-6)


# ---------------------------------------------------------------- transient

TIME = np.linspace(0, 100e-6, 2001)


def step_response(start, tau, final):
    return np.where(TIME < start, 0.04, final - (final - 0.04) * np.exp(-(TIME - start) / tau))


def test_settle_known_answer():
    # within 10 mV of 1.5 V once 1.46 exp(-t/tau) < 0.01: t = tau ln(146)
    value = step_response(10e-6, 2e-6, 1.5)
    expected = 2e-6 * math.log(1.46 / 0.01)
    assert measure.settle_time(TIME, value, 10e-6, 1.5) == pytest.approx(expected, abs=0.1e-6)


def test_settle_dead_circuit_fails():
    with pytest.raises(MeasureError):
        measure.settle_time(TIME, np.full(TIME.size, 0.038), 10e-6, 1.5)


def test_settle_dead_circuit_carries_the_record_after_start():
    with pytest.raises(measure.Unsettled) as unsettled:
        measure.settle_time(TIME, np.full(TIME.size, 0.038), 10e-6, 1.5)
    assert unsettled.value.span == pytest.approx(90e-6)


def test_settle_garbled_record_is_not_unsettled():
    # a record with mismatched columns is missing, never a lower bound
    with pytest.raises(MeasureError) as error:
        measure.settle_time(TIME, np.full(TIME.size - 1, 1.5), 10e-6, 1.5)
    assert not isinstance(error.value, measure.Unsettled)


def test_settle_before_start_is_zero():
    value = step_response(1e-6, 0.2e-6, 1.5)
    assert measure.settle_time(TIME, value, 20e-6, 1.5) == 0.0


def test_settle_never_settling_fails():
    value = 1.5 + 0.05 * np.sin(2 * np.pi * TIME / 10e-6) * (TIME > 5e-6)
    value[-1] = 1.5
    with pytest.raises(measure.Unsettled) as unsettled:
        measure.settle_time(TIME, value, 10e-6, 1.5)
    assert unsettled.value.span == pytest.approx(90e-6)


def test_idle_current_known_answer():
    time = np.array([0.0, 1e-6, 3e-6])
    supply = np.array([300e-6, 300e-6, 300e-6])
    output = np.array([0.5, 0.5, 0.5])
    assert measure.idle_current(time, supply, output, 10e3) == pytest.approx(250e-6)


def test_window_without_points_fails():
    table = {"time": TIME, "v": TIME}
    with pytest.raises(MeasureError):
        measure.window(table, 200e-6, 300e-6)


def test_two_point_gain_sign():
    assert measure.two_point_gain(0.01, 0.7, 0.09, 2.3) == pytest.approx(20.0)
    assert measure.two_point_gain(0.09, 2.3, 0.01, 0.7) == pytest.approx(20.0)
    assert measure.two_point_gain(0.01, 2.3, 0.09, 0.7) == pytest.approx(-20.0)


def test_current_settle_known_answer():
    time = np.linspace(0, 30e-6, 3001)
    target = 5.2e-6
    current = np.where(time < 1e-6, 0.0, target * (1 - np.exp(-(time - 1e-6) / 2e-6)))
    # within 1 % once exp(-t/tau) < 0.01 of the final value
    assert measure.current_settle(time, current, 1e-6, target) == pytest.approx(2e-6 * math.log(100), abs=0.05e-6)


def test_current_settle_rejects_a_dead_or_ringing_converter():
    time = np.linspace(0, 30e-6, 3001)
    with pytest.raises(MeasureError):
        measure.current_settle(time, np.full(time.size, 1e-9), 1e-6, 5.2e-6)
    ringing = 5.2e-6 * (1 + 0.05 * np.sin(2 * np.pi * time / 1e-6))
    with pytest.raises(MeasureError):
        measure.current_settle(time, ringing, 1e-6, 5.2e-6)


def test_table_without_a_needed_column_fails(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text(" time v(out)\n 0 0.5\n 1e-6 0.5\n")
    assert list(measure.read_table(path, ["time", "v(out)"])["v(out)"]) == [0.5, 0.5]
    with pytest.raises(MeasureError):
        measure.read_table(path, ["time", "v(out)", "su_bias"])


# ---------------------------------------------------------------- pin levels

def test_settled_average_known_answer():
    time = np.linspace(0, 10e-6, 101)
    value = 0.5 + 0.2e-3 * np.sin(2 * np.pi * time / 1e-6)
    assert measure.settled_average(time, value, 1e-3) == pytest.approx(0.5, abs=1e-5)


def test_settled_average_of_a_moving_value_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        measure.settled_average(time, 0.5 + 300 * time, 1e-3)


def test_pin_level_shift_takes_the_worst_code():
    # 4 mV at the first code, 9 mV at the second, in both orders
    assert measure.pin_level_shift([0.596, 0.401], [0.600, 0.410], 0.5) == pytest.approx(0.009)
    assert measure.pin_level_shift([0.401, 0.596], [0.410, 0.600], 0.5) == pytest.approx(0.009)


def test_pin_level_shift_keeps_the_magnitude():
    assert measure.pin_level_shift([0.62, 0.41], [0.60, 0.41], 0.5) == pytest.approx(0.02)
    assert measure.pin_level_shift([0.58, 0.41], [0.60, 0.41], 0.5) == pytest.approx(0.02)


@pytest.mark.parametrize("levels, rails", [
    ([0.04, 0.04], [0.04, 0.04]),     # dead front end
    ([0.6], [0.6, 0.41]),             # a code missing
    ([], []),                         # nothing read
])
def test_pin_level_shift_bad_input_fails(levels, rails):
    with pytest.raises(MeasureError):
        measure.pin_level_shift(levels, rails, 0.5)


# ---------------------------------------------------------------- step glitch

def glitch_trace(height, shift=0.0):
    time = np.linspace(0, 100e-6, 10001)
    value = np.full_like(time, 1.5)
    after = time >= 20e-6
    value[after] += shift + height * np.exp(-(time[after] - 20e-6) / 2e-6)
    return time, value


def test_step_glitch_reads_the_peak_against_the_settled_value():
    time, value = glitch_trace(0.012, shift=0.02)
    assert measure.step_glitch(time, value, 20e-6, 30e-6, 10e-6) == pytest.approx(0.012, rel=1e-3)


def test_step_glitch_sees_a_dip():
    time, value = glitch_trace(-0.007)
    assert measure.step_glitch(time, value, 20e-6, 30e-6, 10e-6) == pytest.approx(0.007, rel=1e-3)


def test_step_glitch_outside_the_record_fails():
    time, value = glitch_trace(0.01)
    with pytest.raises(measure.MeasureError):
        measure.step_glitch(time, value, 80e-6, 30e-6, 10e-6)
    with pytest.raises(measure.MeasureError):
        measure.step_glitch(time[:5], value[:4], 20e-6, 30e-6, 10e-6)
