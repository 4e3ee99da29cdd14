# ----------------------------------------------------------------------------
# test_trim.py   Trim search and trim testbench tests
# ----------------------------------------------------------------------------

import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from recalsense.trim import (CODE_MAX, NOMINAL_CODE, REREADS, TrimError,   # noqa: E402
                             TrimReject, input_offset, successive_approximation)


def load(name):
    return json.loads((CASES / name).read_text())


def linear(offset_mv, step_mv, gain):
    """VOUT - VREF in volts for an input offset that moves step_mv per code."""
    def measure(code):
        assert 0 <= code <= CODE_MAX
        return gain * (offset_mv + step_mv * (code - NOMINAL_CODE)) * 1e-3
    return measure


LINEAR = load("trim_linear.json")
NEIGHBOUR = load("trim_neighbour.json")
SATURATED = load("trim_saturated.json")
FAULTS = load("trim_faults.json")
LIMIT = load("trim_limit.json")
GLITCH = load("trim_glitch.json")
NOISE = load("trim_noise.json")
SPAN = load("trim_span.json")


def left_mv(offset_mv, step_mv, code):
    """Input-referred offset that a linear part really leaves at code."""
    return offset_mv + step_mv * (code - NOMINAL_CODE)


# ---------------------------------------------------------------- linear offset

@pytest.mark.parametrize("case", LINEAR["cases"], ids=lambda case: case["name"])
def test_linear_offset(case):
    result = successive_approximation(linear(case["offset_mv"], LINEAR["step_mv"], LINEAR["gain"]))
    assert result.code == case["code"]
    assert not result.saturated
    assert result.offset * 1e3 == pytest.approx(case["residual_mv"], abs=1e-9)
    assert list(result.order[:7]) == case["order"]


def test_linear_cases_differ():
    codes = {case["code"] for case in LINEAR["cases"]}
    assert len(codes) == len(LINEAR["cases"])
    assert all(abs(case["residual_mv"]) < LINEAR["step_mv"] / 2 for case in LINEAR["cases"])


# ---------------------------------------------------------------- neighbour compare

@pytest.mark.parametrize("case", NEIGHBOUR["cases"], ids=lambda case: case["name"])
def test_neighbour_compare(case):
    slope = NEIGHBOUR["slope_mv"] * 1e-3
    result = successive_approximation(lambda code: slope * (code - case["crossing"]))
    assert result.code == case["code"]
    assert result.error == slope * (case["code"] - case["crossing"])
    assert {40, 41} <= set(result.measurements)


# ---------------------------------------------------------------- saturation

@pytest.mark.parametrize("case", SATURATED["cases"], ids=lambda case: case["name"])
def test_saturated(case):
    measure = linear(case["offset_mv"], SATURATED["step_mv"], SATURATED["gain"])
    if case["reject"]:
        with pytest.raises(TrimReject, match="beyond the trim span") as caught:
            successive_approximation(measure)
        assert caught.value.code == case["code"]
        assert len(caught.value.rereads) == REREADS
        return
    result = successive_approximation(measure)
    assert result.code == case["code"]
    assert result.saturated is case["saturated"]


# ---------------------------------------------------------------- offset limit

@pytest.mark.parametrize("case", LIMIT["cases"], ids=lambda case: case["name"])
def test_offset_limit(case):
    slope = LIMIT["slope_mv"] * 1e-3
    measure = lambda code: slope * (code - case["crossing"])   # noqa: E731
    if case["reject"]:
        with pytest.raises(TrimReject, match="mV left, more than 0.5 mV") as caught:
            successive_approximation(measure)
        assert caught.value.code == case["code"]
        assert isinstance(caught.value, TrimError)
        return
    result = successive_approximation(measure)
    assert result.code == case["code"]
    assert abs(result.offset) < 0.5e-3


def test_reject_carries_readings():
    with pytest.raises(TrimReject) as caught:
        successive_approximation(linear(14.0, 0.19, 20))
    reject = caught.value
    assert reject.code == 0
    assert set(reject.measurements) >= {64, 32, 1, 0}
    assert reject.rereads == pytest.approx([20 * (14.0 - 64 * 0.19) * 1e-3] * REREADS)


def test_check_reads_go_through_reread():
    seen = []

    def reread(code):
        seen.append(code)
        return linear(3.1, 0.19, 20)(code)

    result = successive_approximation(linear(3.1, 0.19, 20), reread)
    assert seen == [result.code] * REREADS
    assert result.rereads == pytest.approx([result.error] * REREADS)


# ---------------------------------------------------------------- good parts

def test_span_parts_pass():
    codes = set()
    for offset in np.linspace(SPAN["first_mv"], SPAN["last_mv"], SPAN["count"]):
        result = successive_approximation(linear(offset, SPAN["step_mv"], SPAN["gain"]))
        assert abs(result.offset * 1e3) <= SPAN["step_mv"] / 2 + 1e-9, offset
        codes.add(result.code)
    assert {0, CODE_MAX} <= codes
    assert SPAN["first_mv"] < 0 < SPAN["last_mv"]


# ---------------------------------------------------------------- glitches

def glitched(offset_mv, index, value_mv):
    """A linear part whose reading number index (from 0) is value_mv."""
    good = linear(offset_mv, GLITCH["step_mv"], GLITCH["gain"])
    calls = []

    def measure(code):
        calls.append(code)
        return value_mv * 1e-3 if len(calls) - 1 == index else good(code)
    return measure


@pytest.mark.parametrize("offset_mv", GLITCH["offsets_mv"])
def test_single_glitch_never_passes_a_bad_part(offset_mv):
    clean = successive_approximation(linear(offset_mv, GLITCH["step_mv"], GLITCH["gain"]))
    readings = len(clean.order) + REREADS
    assert readings >= 7 + REREADS
    rejected = 0
    for index in range(readings):
        for value in GLITCH["glitches_mv"]:
            try:
                result = successive_approximation(glitched(offset_mv, index, value))
            except TrimReject:
                rejected += 1
                continue
            left = left_mv(offset_mv, GLITCH["step_mv"], result.code)
            assert abs(left) <= GLITCH["limit_mv"], (index, value, result.code)
            # a check read glitch may only reject, never move the code
            if index >= len(clean.order):
                assert result.code == clean.code
    assert rejected > 0


@pytest.mark.parametrize("case", GLITCH["agreement"], ids=lambda case: case["name"])
def test_check_read_agreement(case):
    measure = glitched(case["offset_mv"], case["index"], case["value_mv"])
    if case["reject"]:
        with pytest.raises(TrimReject, match="check reads"):
            successive_approximation(measure)
        return
    assert successive_approximation(measure).code == case["code"]


def test_glitch_at_64_is_rejected():
    with pytest.raises(TrimReject, match="check reads"):
        successive_approximation(glitched(4.0, 0, -50.0))


# ---------------------------------------------------------------- noisy tester

@pytest.mark.parametrize("level", NOISE["levels"], ids=lambda level: f"{level['rms_mv']}mV")
def test_noisy_tester(level):
    parts = np.random.default_rng(NOISE["part_seed"]).uniform(-NOISE["span_mv"], NOISE["span_mv"], NOISE["parts"])
    noise = np.random.default_rng(NOISE["noise_seed"])
    passed = 0
    for offset in parts:
        good = linear(offset, NOISE["step_mv"], NOISE["gain"])
        try:
            result = successive_approximation(lambda code: good(code) + noise.normal(0, level["rms_mv"] * 1e-3))
        except TrimReject as reject:
            assert "check reads" in reject.reason
            continue
        passed += 1
        assert abs(left_mv(offset, NOISE["step_mv"], result.code)) <= NOISE["limit_mv"]
    assert 100 * passed / len(parts) >= level["min_pass_pct"]


# ---------------------------------------------------------------- bad measurements

def faulty(case):
    good = linear(case["offset_mv"], FAULTS["step_mv"], FAULTS["gain"])
    value = float(case["value"]) if case.get("as_float") else case.get("value")

    def measure(code):
        if code != case["code"]:
            return good(code)
        if "raises" in case:
            raise OSError(case["raises"])
        return value
    return measure


@pytest.mark.parametrize("case", FAULTS["cases"], ids=lambda case: case["name"])
def test_bad_measurement_raises(case):
    with pytest.raises(TrimError, match=f"code {case['code']}"):
        successive_approximation(faulty(case))


@pytest.mark.parametrize("value", [None, "1.0", float("nan"), float("inf")])
def test_input_offset_rejects(value):
    with pytest.raises(TrimError):
        input_offset(value)


def test_input_offset_gain():
    assert input_offset(-0.062) == pytest.approx(-0.0031, rel=1e-12)


# ---------------------------------------------------------------- testbench failures

def bench(tmp_path, levels, header_text=""):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(header_text)
    netlist.write_text("* no cells\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_TEMP="85", SIGNOFF_VDD="3.0",
               SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_SEED="1")
    return subprocess.run([sys.executable, str(ROOT / "bench" / "trim.py"), "--levels", *levels],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def test_bench_fails_on_simulation_error(tmp_path):
    run = bench(tmp_path, [str(CASES / "trim_broken_top.spice")])
    assert run.returncode != 0
    assert "offset_trimmed_mv" not in run.stdout
    assert "recalsense_nocell" in run.stderr


def test_bench_fails_on_missing_level(tmp_path):
    run = bench(tmp_path, [str(tmp_path / "absent.spice")])
    assert run.returncode != 0
    assert run.stdout == ""


def test_bench_fails_on_reject(monkeypatch, capsys):
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "bench" / "trim.py")
    trim_bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(trim_bench)

    def rejected(levels, log):
        raise TrimReject("check reads disagree", 64, {64: -0.05}, (0.08,) * REREADS)

    monkeypatch.setattr(trim_bench, "run", rejected)
    monkeypatch.setattr(sys, "argv", ["trim.py"])
    assert trim_bench.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "rejected" in output.err and "check reads disagree" in output.err


def test_bench_fails_without_environment(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "bench" / "trim.py")], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert run.stdout == ""
