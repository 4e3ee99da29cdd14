# ----------------------------------------------------------------------------
# test_model.py   Model fit, draws and yield against known answers
# ----------------------------------------------------------------------------

import importlib.util
import io
import math
import sys
from pathlib import Path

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


WEIGHTS = [0.0004 * (1 << bit) * (1 + 0.01 * bit) for bit in range(6)]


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
