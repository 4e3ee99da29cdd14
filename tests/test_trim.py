# ----------------------------------------------------------------------------
# test_trim.py   Trim search and trim testbench tests
# ----------------------------------------------------------------------------

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from recalsense.trim import (CODE_MAX, NOMINAL_CODE, TrimError,   # noqa: E402
                             input_offset, successive_approximation)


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
    result = successive_approximation(linear(case["offset_mv"], SATURATED["step_mv"], SATURATED["gain"]))
    assert result.code == case["code"]
    assert result.saturated is case["saturated"]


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


def test_bench_fails_without_environment(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "bench" / "trim.py")], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert run.stdout == ""
