# ----------------------------------------------------------------------------
# test_model.py   Model fit, draws and yield against known answers
# ----------------------------------------------------------------------------

import importlib.util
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
