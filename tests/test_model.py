# ----------------------------------------------------------------------------
# test_model.py   Model fit, draws and yield against known answers
# ----------------------------------------------------------------------------

import importlib.util
import io
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import draws, fit                                          # noqa: E402
from model.fit import FitError                                        # noqa: E402
from recalsense.measure import MeasureError                           # noqa: E402
from recalsense.tester import BenchError                              # noqa: E402

# The bench is a script, so it is loaded by path under its own name
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

CASES = Path(__file__).parent / "cases" / "model"
FREQUENCY = np.logspace(1, math.log10(200e6), 141)
WEIGHTS = [0.0004 * (1 << bit) * (1 + 0.01 * bit) for bit in range(6)]


# ---------------------------------------------------------------- amplifier

def test_amplifier_fit_recovers_known_stages():
    known = {"gm1": 0.62e-3, "ro1": 3e8, "gm2": 3.5e-3}
    gain = fit.amplifier_response(FREQUENCY, **known, load_g=1 / 10e3 + 1e-6, load_c=20e-12)
    found = fit.fit_amplifier(FREQUENCY, gain, 10e3, 20e-12)
    for name, value in known.items():
        assert found[name] == pytest.approx(value, rel=1e-3), name
    assert found["worst_residual"] < 1e-6


def test_amplifier_fit_sees_a_halved_gm1():
    known = {"gm1": 0.62e-3, "ro1": 3e8, "gm2": 3.5e-3}
    gain = fit.amplifier_response(FREQUENCY, **{**known, "gm1": 0.31e-3}, load_g=1 / 10e3 + 1e-6, load_c=20e-12)
    assert fit.fit_amplifier(FREQUENCY, gain, 10e3, 20e-12)["gm1"] == pytest.approx(0.31e-3, rel=1e-3)


@pytest.mark.parametrize("gain", [np.full(141, 5.0 + 0j), np.full(141, np.nan + 0j), np.ones(3)])
def test_amplifier_fit_refuses_a_bad_sweep(gain):
    with pytest.raises(FitError):
        fit.fit_amplifier(FREQUENCY[:gain.size], gain, 10e3, 20e-12)


def test_gm1_law_recovers_slope_and_curve():
    common = np.array([0.3, 0.9, 1.65, 2.4, 3.2])
    values = 0.55e-3 * (1 + 0.02 * (common - 1.65) - 0.004 * (common - 1.65) ** 2)
    law = fit.gm1_law(common, values)
    assert law["gm1"] == pytest.approx(0.55e-3, rel=1e-9)
    assert law["gm1_slope"] == pytest.approx(0.02, rel=1e-6)
    assert law["gm1_curve"] == pytest.approx(-0.004, rel=1e-6)
    # falling gm1 gives a negative slope
    assert fit.gm1_law(common, values[::-1])["gm1_slope"] < 0


def test_gm1_law_needs_three_positive_points():
    with pytest.raises(FitError):
        fit.gm1_law([0.3, 1.65], [1e-3, 1e-3])
    with pytest.raises(FitError):
        fit.gm1_law([0.3, 1.65, 3.0], [1e-3, -1e-3, 1e-3])


# ---------------------------------------------------------------- network

def network_sweeps(cr2, cin, cdiff):
    responses = {}
    for drive in ("vsn", "fb"):
        inn, inp = fit.network_response(FREQUENCY, 20e3, 20.0, cr2, cin, cdiff, drive)
        responses[(drive, "inn")], responses[(drive, "inp")] = inn, inp
    return responses


def test_network_fit_recovers_ratio_and_capacitances():
    responses = network_sweeps(0.45e-12, 0.9e-12, 0.3e-12)
    assert abs(responses[("fb", "inn")][0]) == pytest.approx(1 / 21, rel=1e-6)
    assert abs(responses[("vsn", "inn")][0]) == pytest.approx(20 / 21, rel=1e-6)
    assert abs(responses[("vsn", "inp")][0]) < 1e-5
    found = fit.fit_network(FREQUENCY, responses, 20e3)
    assert found["ratio"] == pytest.approx(20.0, rel=1e-6)
    assert found["cr2"] == pytest.approx(0.45e-12, rel=1e-3)
    assert found["cin"] == pytest.approx(0.9e-12, rel=1e-3)
    assert found["cdiff"] == pytest.approx(0.3e-12, rel=1e-3)


def test_network_fit_tells_feedback_delay_from_node_load():
    found = fit.fit_network(FREQUENCY, network_sweeps(1.0e-12, 0.05e-12, 0.6e-12), 20e3)
    assert found["cr2"] == pytest.approx(1.0e-12, rel=1e-3)
    assert found["cin"] == pytest.approx(0.05e-12, rel=1e-2)
    assert found["cdiff"] == pytest.approx(0.6e-12, rel=1e-3)


def test_network_fit_refuses_a_gain_above_one_and_a_missing_sweep():
    responses = network_sweeps(0.45e-12, 0.9e-12, 0.3e-12)
    with pytest.raises(FitError):
        fit.fit_network(FREQUENCY, {**responses, ("fb", "inn"): responses[("fb", "inn")] * 30}, 20e3)
    del responses[("vsn", "inp")]
    with pytest.raises(FitError):
        fit.fit_network(FREQUENCY, responses, 20e3)


# ---------------------------------------------------------------- gain-trim paths

PATH_FREQUENCY = np.logspace(4, 7, 61)
PATH_CAPS = {"end": 1.0e-12, "middle": 2.6e-12, "end_pin": 0.8e-12, "middle_pin": 1.9e-12, "pin": 5.0e-12}
PATH_CODES = ((895.0, 895.0), (5487.0, 895.0), (8930.0, 1900.0))


def path_sweeps(coarse, fine, capacitances, frequency=PATH_FREQUENCY):
    end, middle, current = fit.path_response(frequency, coarse, fine, capacitances, "pin")
    far, inner, _ = fit.path_response(frequency, coarse, fine, capacitances, "end")
    return {("pin", "end"): end, ("pin", "middle"): middle, ("pin", "current"): current,
            ("end", "end"): far, ("end", "middle"): inner}


def test_path_response_of_single_capacitances():
    s = 2j * math.pi * PATH_FREQUENCY
    alone = dict.fromkeys(fit.PATH_CAPS, 0.0)
    end, middle, current = fit.path_response(PATH_FREQUENCY, 900.0, 600.0, {**alone, "end": 1e-12}, "pin")
    assert np.allclose(end, 1 / (1 + s * 1500.0 * 1e-12), rtol=1e-12)
    assert np.allclose(middle, (1 + s * 900.0 * 1e-12) / (1 + s * 1500.0 * 1e-12), rtol=1e-12)
    _, _, current = fit.path_response(PATH_FREQUENCY, 900.0, 600.0, {**alone, "pin": 2e-12}, "pin")
    assert np.allclose(current, s * 2e-12, rtol=1e-12)
    far, inner, _ = fit.path_response(PATH_FREQUENCY[:1] * 1e-6, 900.0, 600.0, PATH_CAPS, "end")
    assert far[0].real == pytest.approx(1500.0, rel=1e-6)
    assert inner[0].real == pytest.approx(600.0, rel=1e-6)
    with pytest.raises(FitError):
        fit.path_response(PATH_FREQUENCY, 900.0, 600.0, PATH_CAPS, "middle")


def test_path_fit_recovers_capacitances_over_three_codes():
    codes = [(coarse, fine, path_sweeps(coarse, fine, PATH_CAPS)) for coarse, fine in PATH_CODES]
    found = fit.fit_path(PATH_FREQUENCY, codes)
    for name, value in PATH_CAPS.items():
        assert found[name] == pytest.approx(value, rel=1e-4), name
    assert len(found["residuals"]) == 3 and max(found["residuals"]) < 1e-6


def test_path_fit_tells_the_pin_from_vss():
    doubled = {**PATH_CAPS, "end": 2 * PATH_CAPS["end"]}
    swapped = {**PATH_CAPS, "middle": PATH_CAPS["middle_pin"], "middle_pin": PATH_CAPS["middle"]}
    for capacitances in (doubled, swapped):
        codes = [(coarse, fine, path_sweeps(coarse, fine, capacitances)) for coarse, fine in PATH_CODES]
        found = fit.fit_path(PATH_FREQUENCY, codes)
        for name, value in capacitances.items():
            assert found[name] == pytest.approx(value, rel=1e-4), name


def test_path_fit_shows_a_code_whose_capacitance_moved():
    moved = {**PATH_CAPS, "middle": 2 * PATH_CAPS["middle"]}
    codes = [(coarse, fine, path_sweeps(coarse, fine, PATH_CAPS if index else moved))
             for index, (coarse, fine) in enumerate(PATH_CODES)]
    residuals = fit.fit_path(PATH_FREQUENCY, codes)["residuals"]
    assert residuals[0] > 0.01 and residuals[0] == max(residuals)


@pytest.mark.parametrize("change", ["missing", "nan", "shorted", "floating", "resistance", "length", "none"])
def test_path_fit_refuses_a_bad_sweep(change):
    coarse, fine = PATH_CODES[1]
    responses = path_sweeps(coarse, fine, PATH_CAPS)
    frequency = PATH_FREQUENCY
    if change == "missing":
        del responses[("pin", "current")]
    elif change == "nan":
        responses[("end", "middle")][4] = math.nan
    elif change == "shorted":
        responses[("end", "end")] = responses[("end", "end")] * 0.01
    elif change == "floating":
        responses[("pin", "end")] = responses[("pin", "end")] * 0.5
    elif change == "resistance":
        coarse = -coarse
    elif change == "length":
        frequency = PATH_FREQUENCY[:-1]
    codes = [] if change == "none" else [(coarse, fine, responses)]
    with pytest.raises(FitError):
        fit.fit_path(frequency, codes)


def test_series_fit_recovers_the_capacitance():
    s = 2j * math.pi * PATH_FREQUENCY
    for capacitance in (45e-15, 90e-15):
        found, residual = fit.fit_series(PATH_FREQUENCY, 1 / (1 + s * 310.0 * capacitance), 310.0)
        assert found == pytest.approx(capacitance, rel=1e-9)
        assert residual < 1e-9


@pytest.mark.parametrize("change", ["lead", "nan", "half", "resistance", "short"])
def test_series_fit_refuses_a_bad_sweep(change):
    s = 2j * math.pi * PATH_FREQUENCY
    follow, resistance, frequency = 1 / (1 + s * 310.0 * 45e-15), 310.0, PATH_FREQUENCY
    if change == "lead":
        follow = 1 / (1 - s * 310.0 * 45e-15)
    elif change == "nan":
        follow[3] = math.nan
    elif change == "half":
        follow = 0.5 * follow
    elif change == "resistance":
        resistance = 0.0
    else:
        follow, frequency = follow[:5], frequency[:5]
    with pytest.raises(FitError):
        fit.fit_series(frequency, follow, resistance)


def test_word_split_into_fine_and_coarse():
    fine, coarse = fit.word_split(WEIGHTS, 0b101011)
    assert fine == pytest.approx(WEIGHTS[0] + WEIGHTS[1], rel=1e-12)
    assert coarse == pytest.approx(WEIGHTS[3] + WEIGHTS[5], rel=1e-12)
    assert fit.word_split(WEIGHTS, 0) == (0.0, 0.0)
    with pytest.raises(FitError):
        fit.word_split(WEIGHTS, 64)
    with pytest.raises(FitError):
        fit.word_split(WEIGHTS[:5], 1)


def model_pieces(coarse, fine, span, code):
    part_fine, part_coarse = fit.word_split(WEIGHTS, code)
    return coarse + span * part_coarse, fine + span * part_fine


def test_path_departure_of_the_model_pieces():
    readings = {code: model_pieces(895.0, 900.0, 402e3, code) for code in (0, 32, 63)}
    assert fit.path_departure(895.0, 900.0, 402e3, WEIGHTS, readings) < 1e-12

    # A fine piece twice as long as the word says, at code 63, in either order
    long = dict(readings)
    long[63] = (readings[63][0], 2 * readings[63][1])
    assert fit.path_departure(895.0, 900.0, 402e3, WEIGHTS, long) == pytest.approx(0.5, rel=1e-9)
    reverse = {code: long[code] for code in (63, 32, 0)}
    assert fit.path_departure(895.0, 900.0, 402e3, WEIGHTS, reverse) == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("readings", [{}, {0: (895.0, math.nan)}, {32: (-5487.0, 900.0)}, {64: (895.0, 900.0)}])
def test_path_departure_refuses_bad_readings(readings):
    with pytest.raises(FitError):
        fit.path_departure(895.0, 900.0, 402e3, WEIGHTS, readings)


# ---------------------------------------------------------------- trim

def synthetic_readings(weights, system, step_law, offset_law, cubic=0.0):
    readings = {}
    points = [(27.0, 3.3), (-40.0, 3.3), (85.0, 3.3), (27.0, 3.0), (27.0, 3.6)]
    for temp, vdd in points:
        scale, base = step_law(temp, vdd), system + offset_law(temp, vdd)
        values = {}
        for code in range(128):
            correction = sum(w for bit, w in enumerate(weights) if code >> bit & 1) - weights[6]
            values[code] = base + scale * (correction + cubic * correction ** 3)
        readings[(temp, vdd)] = values
    return readings


def test_trim_law_recovers_weights_and_laws():
    weights = [0.2e-3 * (1 << bit) * (1 + 0.01 * bit) for bit in range(7)]
    law = fit.trim_law(synthetic_readings(
        weights, 0.3e-3,
        lambda t, v: 1 + 2e-4 * (t - 27) + 1e-6 * (t - 27) ** 2 - 0.01 * (v - 3.3),
        lambda t, v: -5e-7 * (t - 27) + 1e-4 * (v - 3.3), cubic=60.0))
    # mid-scale weights carry the cubic's small share
    for bit in range(7):
        assert law[f"w{bit}"] == pytest.approx(weights[bit], rel=5e-3)
    assert law["trim_cubic"] == pytest.approx(60.0, rel=0.2)
    assert law["sys"] == pytest.approx(0.3e-3, rel=1e-9)
    assert law["step_t1"] == pytest.approx(2e-4, rel=1e-6)
    assert law["step_t2"] == pytest.approx(1e-6, rel=1e-6)
    assert law["step_v"] == pytest.approx(-0.01, rel=1e-6)
    assert law["sys_t1"] == pytest.approx(-5e-7, rel=1e-6)
    assert law["sys_v"] == pytest.approx(1e-4, rel=1e-6)


def test_trim_law_refuses_a_missing_code_and_a_falling_dac():
    weights = [0.2e-3 * (1 << bit) for bit in range(7)]
    readings = synthetic_readings(weights, 0.0, lambda t, v: 1.0, lambda t, v: 0.0)
    del readings[(85.0, 3.3)][127]
    with pytest.raises(FitError):
        fit.trim_law(readings)
    falling = synthetic_readings([-w for w in weights], 0.0, lambda t, v: 1.0, lambda t, v: 0.0)
    assert fit.trim_law(synthetic_readings(weights, 0.0, lambda t, v: 1.0, lambda t, v: 0.0))["trim_cubic"] \
        == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(FitError):
        fit.trim_law(falling)


def test_dnl_of_ideal_and_short_msb():
    ideal = [1 << bit for bit in range(7)]
    assert fit.dnl_lsb(ideal) == pytest.approx(0.0, abs=1e-12)
    short = ideal[:6] + [63.0]
    # the 63/64 carry steps by zero against a step of 126/127
    assert fit.dnl_lsb(short) == pytest.approx(1.0, abs=0.02)


# ---------------------------------------------------------------- noise

def test_noise_fit_recovers_white_and_flicker():
    frequency = np.logspace(2, 6, 81)
    density = 30e-9 * np.sqrt(1 + (3e3 / frequency) ** 0.9)
    found = fit.fit_noise(frequency, density)
    assert found["vn_white"] == pytest.approx(30e-9, rel=1e-4)
    assert found["vn_corner"] == pytest.approx(3e3, rel=1e-3)
    assert found["vn_slope"] == pytest.approx(0.9, rel=1e-3)


def test_noise_fit_refuses_a_short_spectrum():
    with pytest.raises(FitError):
        fit.fit_noise([1e3, 1e4], [1e-7, 1e-8])


# ---------------------------------------------------------------- yield and draws

def test_yield_counts_within_the_limit():
    assert model_bench.yield_pct([0.1e-3, 0.6e-3, 0.4e-3, 0.5e-3], 0, 0.5e-3) == pytest.approx(75.0)
    assert model_bench.yield_pct([0.6e-3, 0.1e-3], 0, 0.5e-3) == pytest.approx(50.0)


def test_yield_counts_rejects_as_failures():
    assert model_bench.yield_pct([0.1e-3, 0.2e-3, 0.3e-3], 1, 0.5e-3) == pytest.approx(75.0)
    assert model_bench.yield_pct([0.1e-3], 3, 0.5e-3) == pytest.approx(25.0)
    assert model_bench.yield_pct([], 2, 0.5e-3) == 0.0


@pytest.mark.parametrize("values", [[], [0.1e-3, math.nan], [-0.1e-3]])
def test_yield_refuses_bad_offsets(values):
    with pytest.raises(BenchError):
        model_bench.yield_pct(values, 0, 0.5e-3)


@pytest.mark.parametrize("rejects", [-1, 1.5, None, True])
def test_yield_refuses_a_bad_reject_count(rejects):
    with pytest.raises(BenchError):
        model_bench.yield_pct([0.1e-3], rejects, 0.5e-3)


def test_percentile_takes_the_tail_in_either_order():
    values = [0.1e-3] * 999 + [0.4e-3]
    high = model_bench.percentile_999(values)
    assert 0.1e-3 < high < 0.4e-3
    assert high == pytest.approx(0.1e-3 + 0.001 * 0.3e-3, rel=1e-9)
    assert model_bench.percentile_999(values[::-1]) == high
    with pytest.raises(BenchError):
        model_bench.percentile_999([])
    with pytest.raises(BenchError):
        model_bench.percentile_999([0.1e-3, math.inf])


def test_tester_noise_white_and_flicker():
    white = {"vn_white": 30e-9, "vn_corner": 1e-9, "vn_slope": 1.0}
    expected = 20 * 30e-9 * math.sqrt(490.0)
    assert model_bench.tester_noise(white) == pytest.approx(expected, rel=1e-3)
    flicker = {"vn_white": 30e-9, "vn_corner": 2e3, "vn_slope": 1.0}
    expected = 20 * 30e-9 * math.sqrt(490.0 + 2e3 * math.log(50.0))
    assert model_bench.tester_noise(flicker) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("parameters", [{}, {"vn_white": 30e-9, "vn_corner": 2e3, "vn_slope": math.nan},
                                        {"vn_white": -30e-9, "vn_corner": 2e3, "vn_slope": 1.0},
                                        {"vn_white": "x", "vn_corner": 2e3, "vn_slope": 1.0}])
def test_tester_noise_refuses_a_bad_fit(parameters):
    with pytest.raises(BenchError):
        model_bench.tester_noise(parameters)


def test_draws_are_fixed_and_spread_as_recorded():
    spreads = model_bench.read_draws(CASES / "draws.toml")
    parameters = {f"w{bit}": 0.2e-3 * (1 << bit) for bit in range(7)}
    first = model_bench.offset_draws(parameters, spreads, count=2000, seed=5)
    again = model_bench.offset_draws(parameters, spreads, count=2000, seed=5)
    assert first == again
    offsets = np.array([draw["vos"] for draw in first])
    assert np.std(offsets) == pytest.approx(spreads["offset"], rel=0.05)
    assert abs(np.mean(offsets)) < 4 * spreads["offset"] / math.sqrt(2000)


@pytest.mark.parametrize("text", ["", "[offset]\nsigma = 1e-3\n", "not toml ["])
def test_draw_record_that_is_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "draws.toml"
    path.write_text(text)
    with pytest.raises(BenchError):
        model_bench.read_draws(path)
    with pytest.raises(BenchError):
        model_bench.read_draws(tmp_path / "absent.toml")


def test_missing_block_result_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.front_figures(tmp_path, sys.stderr, "transistor")
    (tmp_path / "closed_1.dat").write_text(" frequency closed\n 1e3 20\n 1e4 x\n 1e5 1\n")
    with pytest.raises(MeasureError):
        model_bench.front_figures(tmp_path, sys.stderr, "transistor")


def write_front(folder, poles):
    """closed_*.dat files of single-pole responses, gain 20, and flat noise files."""
    frequency = np.logspace(3, 8, 1001)
    names = [f"closed_{index}" for index in range(1, 6)] + ["closed_code_0", "closed_code_63"]
    for name, pole in zip(names, poles):
        closed = 20 / np.abs(1 + 1j * frequency / pole)
        rows = "\n".join(f" {f:.9e} {c:.9e}" for f, c in zip(frequency, closed))
        (folder / f"{name}.dat").write_text(f" frequency closed\n{rows}\n")
    rows = "\n".join(f" {f:.9e} 3e-08" for f in frequency)
    for index in range(1, 4):
        (folder / f"noise_{index}.dat").write_text(f" frequency inoise_spectrum\n{rows}\n")
    return names


def test_front_figures_read_the_end_codes(tmp_path):
    poles = [700e3, 710e3, 720e3, 730e3, 740e3, 650e3, 800e3]
    names = write_front(tmp_path, poles)
    bandwidths = model_bench.front_figures(tmp_path, io.StringIO(), "transistor")[0]
    # -3 dB rather than half power, a quarter per cent below each pole
    assert bandwidths == pytest.approx([pole * math.sqrt(10 ** 0.3 - 1) for pole in poles], rel=2e-4)
    (tmp_path / f"{names[-1]}.dat").unlink()
    with pytest.raises(MeasureError):
        model_bench.front_figures(tmp_path, io.StringIO(), "transistor")


PATH_PARAMETERS = {"ratio0": 20.0, "r1": 20e3, "rx": 350.0, "gain_t1": 0.0, "gain_t2": 0.0, "gain_v": 0.0,
                   "rcoarse_out": 900.0, "rfine_out": 950.0, "rcoarse_ref": 905.0, "rfine_ref": 955.0,
                   **{f"gw{bit}": weight for bit, weight in enumerate(WEIGHTS)}}
TRIM_POINT = SimpleNamespace(temp=27.0, vdd=3.3)


def test_path_span_follows_the_gain_law():
    assert model_bench.path_span(PATH_PARAMETERS, TRIM_POINT) == pytest.approx(407e3, rel=1e-12)
    hot = SimpleNamespace(temp=85.0, vdd=3.6)
    parameters = {**PATH_PARAMETERS, "gain_t1": -2e-6, "gain_v": 5e-6}
    law = 1 - 2e-6 * 58 + 5e-6 * 0.3
    assert model_bench.path_span(parameters, hot) == pytest.approx(407e3 * law, rel=1e-12)


def test_r2_check_against_the_core():
    # 407 kOhm less 1850 Ohm of path leaves 405.15 kOhm against the core's 400 kOhm
    assert model_bench.r2_check(PATH_PARAMETERS, 20.0, TRIM_POINT) == pytest.approx(405150 / 400e3 - 1, rel=1e-9)
    assert model_bench.r2_check(PATH_PARAMETERS, 405150 / 20e3, TRIM_POINT) == pytest.approx(0.0, abs=1e-12)


def test_path_check_takes_the_worse_side_in_either_order():
    span = 407e3
    raw = {}
    for side in ("out", "ref"):
        for code in model_bench.PATH_CODES:
            coarse, fine = model_pieces(PATH_PARAMETERS[f"rcoarse_{side}"], PATH_PARAMETERS[f"rfine_{side}"],
                                        span, code)
            raw[f"coarse_{side}_{code}"], raw[f"fine_{side}_{code}"] = coarse, fine
    assert model_bench.path_check(PATH_PARAMETERS, raw, TRIM_POINT) < 1e-12
    for worse, better in (("out", "ref"), ("ref", "out")):
        off = dict(raw)
        off[f"coarse_{worse}_32"] *= 2
        off[f"coarse_{better}_63"] *= 1.1
        assert model_bench.path_check(PATH_PARAMETERS, off, TRIM_POINT) == pytest.approx(0.5, rel=1e-9)
    del raw["fine_ref_63"]
    with pytest.raises(KeyError):
        model_bench.path_check(PATH_PARAMETERS, raw, TRIM_POINT)


def test_path_deck_reads_every_code_and_side(tmp_path):
    setup = SimpleNamespace(header=tmp_path / "h.spice", netlist=tmp_path / "n.spice", levels=(), vdd=3.3)
    deck = model_bench.path_deck(setup)
    for side in ("out", "ref"):
        for code in (0, 32, 63):
            for piece in ("coarse", "fine", "series"):
                assert f"raw {piece}_{side}_{code} " in deck
            assert f"wrdata path_{side}_{code}_pin.dat" in deck
            assert f"wrdata path_{side}_{code}_end.dat" in deck
    # code 63 sets every pin, code 0 none
    assert deck.count("alter VG5 dc = 3.3") == 2 and deck.count("alter VG0 dc = 0") == 2


def write_path(folder, capacitances, series_c=45e-15):
    """The path deck's sweeps and DC readings for known capacitances on both sides."""
    frequency = PATH_FREQUENCY
    s = 2j * math.pi * frequency
    raw = {}
    for side in ("out", "ref"):
        for code, (coarse, fine) in zip(model_bench.PATH_CODES, PATH_CODES):
            raw.update({f"coarse_{side}_{code}": coarse, f"fine_{side}_{code}": fine, f"series_{side}_{code}": 310.0})
            sweeps = path_sweeps(coarse, fine, capacitances)
            pin = [sweeps[("pin", "end")], sweeps[("pin", "middle")], sweeps[("pin", "current")],
                   1 / (1 + s * 310.0 * series_c)]
            end = [sweeps[("end", "end")], sweeps[("end", "middle")]]
            for name, values in (("pin", pin), ("end", end)):
                header = "frequency " + " ".join(f"{probe}{part}" for probe in "empx"[:len(values)]
                                                 for part in ("real", "imag"))
                table = np.column_stack([frequency, *[part for value in values for part in (value.real, value.imag)]])
                np.savetxt(folder / f"path_{side}_{code}_{name}.dat", table, fmt="%.12e", header=header, comments=" ")
    return raw


def test_path_fit_of_the_bench_files(tmp_path):
    raw = write_path(tmp_path, PATH_CAPS, series_c=90e-15)
    parameters, residual = model_bench.path_fit(tmp_path, raw, io.StringIO())
    for side in ("out", "ref"):
        for name, value in PATH_CAPS.items():
            assert parameters[f"c{name}_{side}"] == pytest.approx(value, rel=1e-4)
        assert parameters[f"rcoarse_{side}"] == PATH_CODES[0][0]
    assert parameters["rx"] == 310.0
    assert parameters["cx"] == pytest.approx(90e-15, rel=1e-6)
    assert residual < 1e-6


@pytest.mark.parametrize("damage", ["missing", "garbled", "column"])
def test_path_fit_refuses_a_missing_or_garbled_file(tmp_path, damage):
    raw = write_path(tmp_path, PATH_CAPS)
    target = tmp_path / "path_ref_63_end.dat"
    if damage == "missing":
        target.unlink()
    elif damage == "garbled":
        target.write_text(target.read_text().replace("e+", "x+", 3))
    else:
        target.write_text(target.read_text().replace("mimag", "other"))
    with pytest.raises(MeasureError):
        model_bench.path_fit(tmp_path, raw, io.StringIO())


# ---------------------------------------------------------------- the mismatch record

def test_drift_law_recovers_a_known_population():
    generator = np.random.default_rng(11)
    count, sigma, drift, curve, fraction = 4000, 0.7e-3, 0.3e-6, -0.003, -8e-5
    offsets = {}
    for sample in range(count):
        vos, own = sigma * generator.standard_normal(), drift * generator.standard_normal()
        values = {"trim": vos}
        for point in draws.READ_POINTS:
            dt = point[0] - 27.0
            shape = dt + curve * dt * dt
            values[point] = vos * (1 + fraction * shape) + own * shape + 2e-5 * (point[1] - 3.3)
        offsets[sample] = values
    law = draws.drift_law(offsets)
    assert law["offset_sigma"] == pytest.approx(sigma, rel=0.05)
    assert law["drift_sigma"] == pytest.approx(drift, rel=0.05)
    assert law["curve"] == pytest.approx(curve, rel=0.02)
    assert law["fraction"] == pytest.approx(fraction, rel=0.15)


# ---------------------------------------------------------------- gain word

def path_sweep(base, weights, carry=0.0):
    """R2 with its path at every code, with an extra resistance at every code from 8 on."""
    codes = np.arange(64)
    values = [base * (1 + fit.word_sum(weights, code)) + (carry if code >= 8 else 0.0) for code in codes]
    return codes, np.array(values)


def test_gain_word_recovers_bit_weights():
    found = fit.gain_word(*path_sweep(402e3, WEIGHTS))
    for bit in range(6):
        assert found[f"gw{bit}"] == pytest.approx(WEIGHTS[bit], rel=1e-9)
    assert found["step_ohms"] == pytest.approx(402e3 * sum(WEIGHTS) / 63, rel=1e-9)
    assert found["word_error_lsb"] < 1e-6


def test_gain_word_reads_the_codes_in_any_order():
    codes, values = path_sweep(402e3, WEIGHTS)
    found = fit.gain_word(codes[::-1], values[::-1])
    assert found["gw5"] == pytest.approx(WEIGHTS[5], rel=1e-9)


def test_gain_word_shows_a_carry_that_the_bits_miss():
    codes, values = path_sweep(402e3, WEIGHTS, carry=80.0)
    found = fit.gain_word(codes, values)
    # codes 8 and 16 both take the extra 80 Ohm into their bit, so code 56
    # counts it three times where the path has it once
    assert found["gw3"] == pytest.approx(WEIGHTS[3] + 80.0 / 402e3, rel=1e-9)
    step = (values[-1] - values[0]) / 63
    assert found["word_error_lsb"] == pytest.approx(160.0 / step, rel=1e-6)


def test_gain_word_sees_a_code_off_its_bits():
    codes, values = path_sweep(402e3, WEIGHTS)
    step = (values[-1] - values[0]) / 63
    values[21] += 0.5 * step
    assert fit.gain_word(codes, values)["word_error_lsb"] == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("change", ["missing", "falling", "nan", "twice"])
def test_gain_word_refuses_a_bad_sweep(change):
    codes, values = path_sweep(402e3, WEIGHTS)
    if change == "missing":
        codes, values = codes[:-1], values[:-1]
    elif change == "falling":
        values = path_sweep(402e3, [-weight for weight in WEIGHTS])[1]
    elif change == "nan":
        values[5] = math.nan
    else:
        codes[3] = 2
    with pytest.raises(FitError):
        fit.gain_word(codes, values)


def test_span_drift_takes_the_worst_point_in_either_order():
    trim = path_sweep(402e3, WEIGHTS)
    low = (np.array([0, 63]), np.array([390e3, 390e3 * (1 + fit.word_sum(WEIGHTS, 63)) * (1 + 2e-5)]))
    high = (np.array([0, 63]), np.array([415e3, 415e3 * (1 + fit.word_sum(WEIGHTS, 63)) * (1 - 5e-5)]))
    assert fit.span_drift(trim, low, high) == pytest.approx(5e-5, rel=1e-6)
    assert fit.span_drift(trim, high, low) == pytest.approx(5e-5, rel=1e-6)
    assert fit.span_drift(trim, low) == pytest.approx(2e-5, rel=1e-6)


def test_span_drift_refuses_a_missing_end_code():
    trim = path_sweep(402e3, WEIGHTS)
    with pytest.raises(FitError):
        fit.span_drift(trim, (np.array([0, 62]), np.array([390e3, 400e3])))
    with pytest.raises(FitError):
        fit.span_drift(trim)


def gains_of(centre, t1, t2, v):
    points = [(27.0, 3.3), (-40.0, 3.3), (85.0, 3.3), (27.0, 3.0), (27.0, 3.6)]
    return {(temp, vdd): centre * (1 + t1 * (temp - 27) + t2 * (temp - 27) ** 2 + v * (vdd - 3.3))
            for temp, vdd in points}


def test_gain_law_recovers_ratio_and_coefficients():
    law = fit.gain_law(gains_of(19.99, -1e-6, -1e-8, 5e-6), WEIGHTS)
    assert law["ratio0"] == pytest.approx(19.99 / (1 + WEIGHTS[5]), rel=1e-12)
    assert law["gain_t1"] == pytest.approx(-1e-6, rel=1e-6)
    assert law["gain_t2"] == pytest.approx(-1e-8, rel=1e-6)
    assert law["gain_v"] == pytest.approx(5e-6, rel=1e-6)
    rising = fit.gain_law(gains_of(19.99, 2e-5, 0.0, -3e-5), WEIGHTS)
    assert rising["gain_t1"] == pytest.approx(2e-5, rel=1e-6)
    assert rising["gain_v"] == pytest.approx(-3e-5, rel=1e-6)


def test_gain_law_at_code_zero_is_the_gain_itself():
    assert fit.gain_law(gains_of(19.74, 0, 0, 0), WEIGHTS, code=0)["ratio0"] == pytest.approx(19.74, rel=1e-12)


@pytest.mark.parametrize("change", ["missing", "nan", "negative", "weights"])
def test_gain_law_refuses_a_bad_reading(change):
    gains, weights = gains_of(19.99, 0, 0, 0), WEIGHTS
    if change == "missing":
        del gains[(85.0, 3.3)]
    elif change == "nan":
        gains[(27.0, 3.0)] = math.nan
    elif change == "negative":
        gains[(-40.0, 3.3)] = -19.99
    else:
        weights = WEIGHTS[:5]
    with pytest.raises(FitError):
        fit.gain_law(gains, weights)


# ---------------------------------------------------------------- ratio spread

def test_resistor_matches_the_kit_unit():
    ohms, variance = fit.resistor(1.41, 85.63)
    # 325 Ohm/sq over 85.877 / 1.409 squares, and a 221 Ohm head
    assert ohms == pytest.approx(19808.4 + 221.0, rel=1e-4)
    # body 0.1875 % and head 5.31 % of their own values
    assert math.sqrt(variance) / ohms == pytest.approx(0.00194, rel=0.01)


def test_resistor_spread_falls_with_area():
    small = fit.resistor(5.73, 24.2)
    large = fit.resistor(5.73, 4 * 24.2)
    assert math.sqrt(large[1]) / large[0] < 0.6 * math.sqrt(small[1]) / small[0]
    with pytest.raises(FitError):
        fit.resistor(0.0, 10.0)
    with pytest.raises(FitError):
        fit.resistor(1.41, math.nan)


def test_series_and_parallel_of_equal_parts():
    unit = (20e3, 40.0 ** 2)
    chain = fit.series(*[unit] * 20)
    assert chain == pytest.approx((400e3, 20 * 40.0 ** 2))
    group = fit.parallel(*[unit] * 4)
    assert group[0] == pytest.approx(5e3)
    assert math.sqrt(group[1]) / group[0] == pytest.approx(0.002 / 2, rel=1e-9)
    with pytest.raises(FitError):
        fit.series()
    with pytest.raises(FitError):
        fit.parallel()


def test_ratio_sigma_adds_both_sides():
    assert fit.ratio_sigma((400e3, 120.0 ** 2), (20e3, 8.0 ** 2)) == pytest.approx(0.0005, rel=1e-9)
    with pytest.raises(FitError):
        fit.ratio_sigma((400e3, -1.0), (20e3, 1.0))
    with pytest.raises(FitError):
        fit.ratio_sigma((0.0, 1.0), (20e3, 1.0))


def test_network_ratio_spread_is_twenty_units_against_sixteen():
    ohms, variance = fit.resistor(1.41, 85.63)
    unit = math.sqrt(variance) / ohms
    expected = unit * math.sqrt(1 / 20 + 1 / 16)
    # the trim path and the series resistor add little and dilute the units a little
    assert model_bench.ratio_spread() == pytest.approx(expected, rel=0.03)


def test_piece_spread_in_steps():
    # the longest coarse piece, 176.7 um of 5.73 um res_high_po, about 10.1 kOhm
    ohms, variance = fit.resistor(5.73, 16.0 + 7 * 8 * 2.87)
    assert ohms == pytest.approx(10.1e3, rel=0.01)
    assert model_bench.piece_spread(162.6) == pytest.approx(math.sqrt(variance) / 162.6, rel=1e-9)
    assert 0.02 < model_bench.piece_spread(162.6) < 0.08
    for step in (0.0, -162.6, math.nan, None):
        with pytest.raises(BenchError):
            model_bench.piece_spread(step)


def test_kit_width():
    assert model_bench.kit_width("sky130_fd_pr__res_high_po_1p41") == 1.41
    assert model_bench.kit_width("sky130_fd_pr__res_high_po_5p73") == 5.73
    for name in ("sky130_fd_pr__res_xhigh_po_1p41", "sky130_fd_pr__res_high_po", "1p41"):
        with pytest.raises(BenchError):
            model_bench.kit_width(name)


# ---------------------------------------------------------------- gain draws and yield

def test_gain_draws_are_fixed_and_spread_as_asked():
    first = model_bench.gain_draws(0.00064, count=4000, seed=3)
    assert first == model_bench.gain_draws(0.00064, count=4000, seed=3)
    ratios = np.array([draw["ratio"] for draw in first])
    shunts = np.array([draw["shunt"] for draw in first])
    assert np.std(ratios) == pytest.approx(0.00064, rel=0.05)
    assert abs(np.mean(ratios)) < 4 * 0.00064 / math.sqrt(4000)
    assert np.max(np.abs(shunts)) <= 0.01
    assert np.max(shunts) > 0.0099 and np.min(shunts) < -0.0099
    assert np.std(shunts) == pytest.approx(0.01 / math.sqrt(3), rel=0.05)


@pytest.mark.parametrize("sigma", [-1e-4, math.nan, None, True])
def test_gain_draws_refuse_a_bad_spread(sigma):
    with pytest.raises(BenchError):
        model_bench.gain_draws(sigma, count=3)


def test_combined_yield_needs_both_limits():
    offsets = [0.1e-3, 0.6e-3, 0.2e-3, 0.3e-3]
    gains = [0.0001, 0.0001, 0.0007, 0.0004]
    assert model_bench.combined_yield_pct(offsets, gains, 0, 0.5e-3, 0.0005) == pytest.approx(50.0)
    assert model_bench.combined_yield_pct(offsets[::-1], gains[::-1], 0, 0.5e-3, 0.0005) == pytest.approx(50.0)
    # the two limits are not swapped
    assert model_bench.combined_yield_pct([0.4e-3], [0.0006], 0, 0.5e-3, 0.0005) == 0.0
    assert model_bench.combined_yield_pct([0.4e-3], [0.0004], 0, 0.5e-3, 0.0005) == 100.0


def test_combined_yield_counts_rejects_as_failures():
    assert model_bench.combined_yield_pct([0.1e-3, 0.1e-3, 0.1e-3], [0.0001] * 3, 1, 0.5e-3, 0.0005) \
        == pytest.approx(75.0)
    assert model_bench.combined_yield_pct([], [], 4, 0.5e-3, 0.0005) == 0.0


@pytest.mark.parametrize("offsets, gains, rejects", [
    ([0.1e-3], [0.0001, 0.0002], 0),
    ([], [], 0),
    ([0.1e-3], [math.nan], 0),
    ([-0.1e-3], [0.0001], 0),
    ([0.1e-3], [0.0001], -1),
    ([0.1e-3], [0.0001], 1.0),
])
def test_combined_yield_refuses_bad_input(offsets, gains, rejects):
    with pytest.raises(BenchError):
        model_bench.combined_yield_pct(offsets, gains, rejects, 0.5e-3, 0.0005)


# ---------------------------------------------------------------- model tester

class ShuntSession:
    """A part of gain 20 (1 + 0.0004 (code - 32)) behind the shunt source."""

    def __init__(self, fail_on_op=None):
        self.sources = {"vshunt": 0.0}
        self.shunts = []
        self.ops = 0
        self.fail_on_op = fail_on_op

    def alter(self, device, value):
        self.sources[device] = value
        if device == "vshunt":
            self.shunts.append(value)

    def set_temperature(self, celsius):
        pass

    def op(self):
        self.ops += 1
        if self.ops == self.fail_on_op:
            raise RuntimeError("op failed")

    def value(self, vector):
        supply = self.sources.get("vsupply", 3.3)
        code = sum(1 << bit for bit in range(6) if self.sources.get(f"vgtrim{bit}", 0) > supply / 2)
        return 0.5 + 20 * (1 + 0.0004 * (code - 32)) * self.sources["vshunt"]


def test_forced_readings_see_the_shunt_error():
    session = ShuntSession()
    tester = model_bench.Tester(session, io.StringIO())
    currents, readings = model_bench.forced(tester, 32, 0.01, "test")
    assert currents == pytest.approx((0.010, 0.090))
    assert session.shunts == pytest.approx([0.0101, 0.0909, 0.0])
    ohms = model_bench.transimpedance(currents, readings)
    # 20 times the shunt, which is 1 % high
    assert ohms == pytest.approx(20 * 1.01, rel=1e-12)
    low = model_bench.transimpedance(*model_bench.forced(tester, 32, -0.01, "test"))
    assert low == pytest.approx(20 * 0.99, rel=1e-12)


def test_forced_readings_carry_noise_and_the_code():
    session = ShuntSession()
    tester = model_bench.Tester(session, io.StringIO())
    noise = iter([1e-3, -1e-3])
    _, readings = model_bench.forced(tester, 57, 0.0, "test", lambda: next(noise))
    assert readings[0] == pytest.approx(0.5 + 20 * 1.01 * 0.010 + 1e-3, rel=1e-12)
    assert readings[1] == pytest.approx(0.5 + 20 * 1.01 * 0.090 - 1e-3, rel=1e-12)


def test_shunt_search_on_the_model_tester_absorbs_the_shunt():
    session = ShuntSession()
    tester = model_bench.Tester(session, io.StringIO())
    result = model_bench.shunt_search(lambda code: model_bench.forced(tester, code, -0.008, "test"),
                                      model_bench.SHUNT_OHMS, 20.0)
    # the shunt is 0.8 % low, so the gain rises by 20 codes of 0.04 %
    assert result.code == 52


@pytest.mark.parametrize("failing", [1, 2])
def test_forced_readings_restore_the_shunt_on_error(failing):
    session = ShuntSession(fail_on_op=failing)
    with pytest.raises(RuntimeError):
        model_bench.forced(model_bench.Tester(session, io.StringIO()), 32, 0.0, "test")
    assert session.sources["vshunt"] == 0.0


def test_model_cell_connects_every_pin(tmp_path):
    _, cell = model_bench.model_files(tmp_path, {"ratio0": 19.74, "gw5": 0.0128})
    text = cell.read_text()
    lines = text.replace("\n+ ", " ").splitlines()
    ports = next(line for line in lines if line.startswith(".subckt")).split()[2:]
    instance = next(line for line in lines if line.startswith("ndut")).split()
    instance = instance[1:instance.index("recalsense_va")]
    assert instance == ports
    assert ports[-6:] == [f"GTRIM{bit}" for bit in reversed(range(6))]
    assert "+ ratio0=19.74" in text.splitlines()
