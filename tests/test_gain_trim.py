# ----------------------------------------------------------------------------
# test_gain_trim.py   Gain trim search, tester and testbench tests
# ----------------------------------------------------------------------------

import importlib.util
import io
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

from recalsense.session import Session, SessionError                     # noqa: E402
from recalsense import tester as production                             # noqa: E402
from recalsense.tester import BenchError, deck_text                      # noqa: E402
from recalsense.trim import (GAIN_CODE_MAX, GAIN_LIMIT, REREADS, TrimError,  # noqa: E402
                             TrimReject, effective_gain, gain_from_readings, gain_search,
                             shunt_search, transimpedance)


def load(name):
    return json.loads((CASES / name).read_text())


LINEAR = load("gain_linear.json")
NEIGHBOUR = load("gain_neighbour.json")
SPAN = load("gain_span.json")
SHUNT = load("gain_shunt.json")
GLITCH = load("gain_glitch.json")
NOISE = load("gain_noise.json")


def linear(gain_32, slope):
    """Gain in V/V of a part that reads gain_32 at mid-scale."""
    def measure(code):
        assert 0 <= code <= GAIN_CODE_MAX
        return gain_32 + slope * (code - 32)
    return measure


def left(gain_32, slope, code, target=20.0):
    """Relative gain error that a linear part really leaves at code."""
    return (gain_32 + slope * (code - 32)) / target - 1


# ---------------------------------------------------------------- gain from two readings

def test_gain_from_readings_known_answer():
    assert gain_from_readings(0.7, 2.3) == pytest.approx(20.0, rel=1e-12)
    assert gain_from_readings(0.70118, 2.30102) == pytest.approx(19.998, rel=1e-12)
    assert gain_from_readings(0.5, 0.9) == pytest.approx(5.0, rel=1e-12)


@pytest.mark.parametrize("low, high", [(2.3, 0.7), (0.7, 0.7), (1.0, -1.0)])
def test_gain_from_readings_rejects_swapped_or_flat(low, high):
    with pytest.raises(TrimError, match="not positive"):
        gain_from_readings(low, high)


@pytest.mark.parametrize("low, high", [(None, 2.3), (0.7, None), ("0.7", 2.3), (0.7, "2.3 V"),
                                       (float("nan"), 2.3), (0.7, float("inf")), (True, 2.3)])
def test_gain_from_readings_rejects_garbled(low, high):
    with pytest.raises(TrimError, match="VOUT at"):
        gain_from_readings(low, high)


def test_transimpedance_known_answer():
    # 20 * 0.505 Ohm seen from 20 mA and 180 mA
    readings = (0.5 + 20 * 0.02 * 0.505, 0.5 + 20 * 0.18 * 0.505)
    assert transimpedance((0.02, 0.18), readings) == pytest.approx(10.1, rel=1e-12)
    assert effective_gain((0.02, 0.18), readings, 0.5) == pytest.approx(20.2, rel=1e-12)
    assert effective_gain((0.02, 0.18), readings, 0.25) == pytest.approx(40.4, rel=1e-12)
    # both pairs reversed give the same slope
    assert transimpedance((0.18, 0.02), readings[::-1]) == pytest.approx(10.1, rel=1e-12)


@pytest.mark.parametrize("currents, readings, match", [
    ((0.02, 0.18), (2.318, 0.702), "not positive"),
    ((0.18, 0.02), (0.702, 2.318), "not positive"),
    ((0.02, 0.02), (0.702, 2.318), "equal"),
    ((0.02, None), (0.702, 2.318), "forced currents"),
    ((0.02, 0.18), (0.702, float("nan")), "VOUT readings"),
    ((0.02, 0.18), ("0.702", 2.318), "VOUT readings"),
    ((0.02, 0.18, 0.3), (0.702, 2.318), "3 values"),
    ("ab", (0.702, 2.318), "not a pair"),
    (None, (0.702, 2.318), "not a pair"),
])
def test_transimpedance_rejects(currents, readings, match):
    with pytest.raises(TrimError, match=match):
        transimpedance(currents, readings)


@pytest.mark.parametrize("ohms", [0, -0.5, float("nan"), float("inf"), "0.5", None, True])
def test_effective_gain_rejects_shunt(ohms):
    with pytest.raises(TrimError, match="nominal shunt"):
        effective_gain((0.02, 0.18), (0.702, 2.318), ohms)


# ---------------------------------------------------------------- linear gain

@pytest.mark.parametrize("case", LINEAR["cases"], ids=lambda case: case["name"])
def test_linear_gain(case):
    result = gain_search(linear(case["gain_32"], LINEAR["slope"]), LINEAR["target"])
    assert result.code == case["code"]
    assert not result.saturated
    assert result.error == pytest.approx(case["error"], abs=1e-12)
    assert result.gain == pytest.approx(LINEAR["target"] * (1 + case["error"]), abs=1e-9)
    assert list(result.order) == case["order"]
    assert len(result.rereads) == REREADS


def test_linear_cases_differ():
    low, high = LINEAR["cases"]
    assert low["gain_32"] < LINEAR["target"] < high["gain_32"]
    assert low["code"] > 32 > high["code"]


def test_check_reads_go_through_reread():
    seen = []
    measure = linear(19.91, 0.008)

    def reread(code):
        seen.append(code)
        return measure(code)

    result = gain_search(measure, reread=reread)
    assert seen == [result.code] * REREADS


# ---------------------------------------------------------------- neighbour compare

@pytest.mark.parametrize("case", NEIGHBOUR["cases"], ids=lambda case: case["name"])
def test_neighbour_compare(case):
    target, slope = NEIGHBOUR["target"], NEIGHBOUR["slope"]
    result = gain_search(lambda code: target + slope * (code - case["crossing"]), target)
    assert result.code == case["code"]
    assert {40, 41} <= set(result.measurements)


# ---------------------------------------------------------------- span and limit

@pytest.mark.parametrize("case", SPAN["ends"], ids=lambda case: case["name"])
def test_end_codes(case):
    measure = linear(case["gain_32"], SPAN["slope"])
    if case["reject"]:
        with pytest.raises(TrimReject, match="beyond the trim span") as caught:
            gain_search(measure, SPAN["target"])
        assert caught.value.code == case["code"]
        assert len(caught.value.rereads) == REREADS
        return
    result = gain_search(measure, SPAN["target"])
    assert result.code == case["code"]
    assert result.saturated


@pytest.mark.parametrize("case", SPAN["limit"], ids=lambda case: case["name"])
def test_gain_limit(case):
    slope = SPAN["coarse_slope"]
    measure = lambda code: SPAN["target"] + slope * (code - case["crossing"])   # noqa: E731
    if case["reject"]:
        with pytest.raises(TrimReject, match="% left, more than 0.05 %") as caught:
            gain_search(measure, SPAN["target"])
        assert caught.value.code == case["code"]
        return
    result = gain_search(measure, SPAN["target"])
    assert result.code == case["code"]
    assert abs(result.error) < GAIN_LIMIT


# ---------------------------------------------------------------- target through the shunt

def module(shunt_error, currents=None):
    """A module tester: forced currents and VOUT through a shunt off its nominal value."""
    ohms = SHUNT["nominal_ohms"] * (1 + shunt_error)
    currents = tuple(SHUNT["currents"]) if currents is None else currents

    def read(code):
        gain = 20 + SHUNT["slope"] * (code - 32)
        return currents, tuple(SHUNT["reference"] + gain * current * ohms for current in currents)
    return read


@pytest.mark.parametrize("case", SHUNT["cases"], ids=lambda case: case["name"])
def test_target_absorbs_shunt(case):
    result = shunt_search(module(case["shunt_error"]), SHUNT["nominal_ohms"])
    assert result.code == case["code"]
    assert result.error == pytest.approx(case["error"], abs=1e-9)
    assert list(result.order) == case["order"]
    # the chip's own gain moves against the shunt
    chip = 20 + SHUNT["slope"] * (result.code - 32)
    assert (chip / 20 - 1) * case["shunt_error"] < 0


def test_shunt_codes_mirror():
    high, low = (shunt_search(module(case["shunt_error"]), SHUNT["nominal_ohms"]) for case in SHUNT["cases"])
    assert high.code < 32 < low.code


@pytest.mark.parametrize("case", SHUNT["beyond"], ids=lambda case: case["name"])
def test_shunt_beyond_span_rejected_before_search(case):
    with pytest.raises(TrimReject, match=case["match"]) as caught:
        shunt_search(module(case["shunt_error"]), SHUNT["nominal_ohms"])
    assert caught.value.code == case["code"]
    assert set(caught.value.measurements) == {0, GAIN_CODE_MAX}
    assert caught.value.rereads == ()


def test_shunt_falling_gain_rejected():
    def read(code):
        gain = 20 - SHUNT["slope"] * (code - 32)
        return (0.02, 0.18), (0.5 + gain * 0.01, 0.5 + gain * 0.09)

    with pytest.raises(TrimReject, match="does not rise"):
        shunt_search(read, SHUNT["nominal_ohms"])


@pytest.mark.parametrize("reading", [None, (0.02, 0.18), ((0.02, 0.18), (0.7, None)),
                                     ((0.02, 0.18), (0.7, 2.3), 1.0), ((0.02, 0.18), "0.7 2.3")])
def test_shunt_bad_reading_raises(reading):
    with pytest.raises(TrimError):
        shunt_search(lambda code: reading, SHUNT["nominal_ohms"])


@pytest.mark.parametrize("target", [0, -20, float("nan"), float("inf"), None, "20", True])
def test_bad_target_raises(target):
    with pytest.raises(TrimError, match="gain target"):
        gain_search(linear(20.0, 0.008), target)
    with pytest.raises(TrimError, match="gain target"):
        shunt_search(module(0.0), SHUNT["nominal_ohms"], target)


@pytest.mark.parametrize("ohms", [0, -0.5, float("nan"), None])
def test_bad_nominal_shunt_raises(ohms):
    with pytest.raises(TrimError, match="nominal shunt"):
        shunt_search(module(0.0), ohms)


# ---------------------------------------------------------------- glitches

def glitched(gain_32, index, deviation):
    """A linear part whose reading number index (from 0) is scaled by 1 + deviation."""
    good = linear(gain_32, GLITCH["slope"])
    calls = []

    def measure(code):
        calls.append(code)
        value = good(code)
        return value * (1 + deviation) if len(calls) - 1 == index else value
    return measure


@pytest.mark.parametrize("gain_32", GLITCH["parts"])
def test_single_glitch_never_passes_a_bad_part(gain_32):
    clean = gain_search(linear(gain_32, GLITCH["slope"]))
    readings = len(clean.order) + REREADS
    assert readings >= 6 + REREADS
    rejected = 0
    for index in range(readings):
        for deviation in GLITCH["deviations"]:
            try:
                result = gain_search(glitched(gain_32, index, deviation))
            except TrimReject:
                rejected += 1
                continue
            assert abs(left(gain_32, GLITCH["slope"], result.code)) <= GLITCH["limit"], (index, deviation)
            # a check read glitch may only reject, never move the code
            if index >= len(clean.order):
                assert result.code == clean.code
    assert rejected > 0


@pytest.mark.parametrize("case", GLITCH["agreement"], ids=lambda case: case["name"])
def test_check_read_agreement(case):
    measure = glitched(case["gain_32"], case["index"], case["deviation"])
    if case["reject"]:
        with pytest.raises(TrimReject, match="check reads"):
            gain_search(measure)
        return
    assert gain_search(measure).code == case["code"]


def test_glitch_at_mid_scale_is_rejected():
    # code 32 of a part that needs code 16, read 5 % low, keeps the MSB
    with pytest.raises(TrimReject, match="left, more than") as caught:
        gain_search(glitched(20.13, 0, -0.05))
    assert caught.value.code == 33


# ---------------------------------------------------------------- noisy tester

@pytest.mark.parametrize("level", NOISE["levels"], ids=lambda level: f"{level['rms_mv']}mV")
def test_noisy_tester(level):
    parts = np.random.default_rng(NOISE["part_seed"]).uniform(-NOISE["span"], NOISE["span"], NOISE["parts"])
    noise = np.random.default_rng(NOISE["noise_seed"])
    rms = level["rms_mv"] * 1e-3
    passed = 0
    for error in parts:
        gain_32 = NOISE["target"] * (1 + error)
        good = linear(gain_32, NOISE["slope"])

        def measure(code):
            low, high = (NOISE["reference"] + good(code) * (shunt + NOISE["offset"]) + noise.normal(0, rms)
                         for shunt in (0.010, 0.090))
            return gain_from_readings(low, high)

        try:
            result = gain_search(measure, NOISE["target"])
        except TrimReject as reject:
            assert "check reads" in reject.reason
            continue
        passed += 1
        assert abs(left(gain_32, NOISE["slope"], result.code)) <= NOISE["limit"]
    assert 100 * passed / len(parts) >= level["min_pass_pct"]


# ---------------------------------------------------------------- bad measurements

@pytest.mark.parametrize("value", [None, "20.0", float("nan"), float("-inf"), True, [20.0]])
@pytest.mark.parametrize("code", [32, 43, 44])
def test_bad_measurement_raises(value, code):
    good = linear(19.91, 0.008)
    with pytest.raises(TrimError, match=f"code {code}"):
        gain_search(lambda trial: value if trial == code else good(trial))


def test_failing_tester_raises():
    def measure(code):
        raise OSError("tester lost contact")

    with pytest.raises(TrimError, match="lost contact"):
        gain_search(measure)


# ---------------------------------------------------------------- tester

class FakeSession:
    """Sources by name and a part of gain 19.91 + 0.008 per code above 32."""

    def __init__(self, fail_on_op=None):
        self.sources = {"vshunt": 0.0}
        self.commands = []
        self.ops = 0
        self.fail_on_op = fail_on_op

    def alter(self, device, value):
        self.sources[device] = value
        self.commands.append((device, value))

    def set_temperature(self, celsius):
        self.commands.append(("temp", celsius))

    def op(self):
        self.ops += 1
        if self.ops == self.fail_on_op:
            raise SessionError("op failed")

    def code(self):
        supply = self.sources.get("vsupply", 3.3)
        return sum(1 << bit for bit in range(6) if self.sources.get(f"vgtrim{bit}", 0) > supply / 2)

    def value(self, vector):
        assert vector == "v(vout)"
        return 0.5 + (19.91 + 0.008 * (self.code() - 32)) * (self.sources["vshunt"] + 1e-3)


def test_tester_gain_reads_both_levels(tmp_path):
    session = FakeSession()
    with open(tmp_path / "log", "w") as log:
        gain = production.Tester(session, log, "gaintrim").gain(43)
    assert gain == pytest.approx(19.998, rel=1e-12)
    shunts = [value for device, value in session.commands if device == "vshunt"]
    assert shunts == [0.010, 0.090, 0.0]
    assert session.ops == 2
    lines = (tmp_path / "log").read_text().splitlines()
    assert len(lines) == 1 and lines[0].startswith("gaintrim: gain code 43")


def test_tester_gain_pins():
    session = FakeSession()
    tester = production.Tester(session, io.StringIO())
    tester.apply_gain(43)
    assert [session.sources[f"vgtrim{bit}"] for bit in range(6)] == [3.3, 3.3, 0.0, 3.3, 0.0, 3.3]
    tester.set_supply(3.0)
    assert [session.sources[f"vgtrim{bit}"] for bit in range(6)] == [3.0, 3.0, 0.0, 3.0, 0.0, 3.0]
    for code in (-1, 64):
        with pytest.raises(BenchError, match="out of range"):
            tester.apply_gain(code)


def test_tester_starts_at_mid_scale():
    session = FakeSession()
    production.Tester(session, io.StringIO()).set_supply(3.6)
    assert [session.sources[f"vgtrim{bit}"] for bit in range(6)] == [0.0] * 5 + [3.6]


@pytest.mark.parametrize("failing", [1, 2])
def test_tester_gain_restores_shunt_on_error(failing):
    session = FakeSession(fail_on_op=failing)
    with pytest.raises(SessionError):
        production.Tester(session, io.StringIO()).gain(32)
    assert session.sources["vshunt"] == 0.0


def test_deck_has_gain_pins_at_mid_scale():
    text = deck_text("t", "h.spice", "c.spice", [], shunt=True)
    assert "vgtrim5  gtrim5_src 0  dc 3.3" in text
    for bit in range(5):
        assert f"vgtrim{bit}  gtrim{bit}_src 0  dc 0" in text
    for bit in range(6):
        assert f"rgtrim{bit}  gtrim{bit}_src gtrim{bit} 1k" in text
    assert ("xdut vdd 0 vsp vsn vref vout en trim6 trim5 trim4 trim3 trim2 trim1 trim0 "
            "gtrim5 gtrim4 gtrim3 gtrim2 gtrim1 gtrim0 recalsense") in text


def test_gain_on_an_ideal_part(tmp_path):
    (tmp_path / "header.spice").write_text("")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    deck = tmp_path / "ideal.sp"
    deck.write_text(deck_text("ideal part", tmp_path / "header.spice", tmp_path / "cells.spice",
                              [CASES / "gain_ideal_top.spice"], shunt=True))
    with Session(deck) as session, open(os.devnull, "w") as log:
        tester = production.Tester(session, log, "gaintrim")
        tester.condition(27.0, 3.3)
        assert tester.measure(48) == pytest.approx(19.91 * 0.06e-3, abs=1e-9)
        assert tester.gain(32) == pytest.approx(19.91, rel=1e-7)
        assert tester.gain(43) == pytest.approx(19.998, rel=1e-7)
        # shorted again after the gain reads, at the new gain
        assert tester.measure(48) == pytest.approx(19.998 * 0.06e-3, abs=1e-9)


# ---------------------------------------------------------------- testbench

def load_bench():
    spec = importlib.util.spec_from_file_location("gaintrim_bench", ROOT / "bench" / "gaintrim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench(tmp_path, levels, temp="85", vdd="3.0"):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("")
    netlist.write_text("* no cells\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_TEMP=temp, SIGNOFF_VDD=vdd,
               SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_SEED="1")
    return subprocess.run([sys.executable, str(ROOT / "bench" / "gaintrim.py"), "--levels", *levels],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def figures(stdout):
    return {key.strip(): float(value) for key, value in (line.split("=") for line in stdout.splitlines())}


def test_bench_on_an_ideal_part(tmp_path):
    # the ideal top's gain is 19.998 at code 43, 27 C and 3.3 V, and is lowest
    # at -40 C and 3.0 V, 19.99366; code 32 at 85 C and 3.0 V reads 19.90816
    run = bench(tmp_path, [str(CASES / "gain_ideal_top.spice")])
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    assert found["gain_code"] == 43
    assert found["offset_code"] == 48
    assert found["gain_trimmed_pct"] == pytest.approx(0.0317, abs=1e-4)
    assert found["gain_untrimmed_pct"] == pytest.approx(-0.4592, abs=1e-4)


def test_bench_rejects_a_part_beyond_the_span(tmp_path):
    top = tmp_path / "far_top.spice"
    top.write_text((CASES / "gain_ideal_top.spice").read_text().replace("(19.91 +", "(20.4 +"))
    run = bench(tmp_path, [str(top)], "27", "3.3")
    assert run.returncode == 1
    assert run.stdout == ""
    assert "rejected" in run.stderr and "beyond the trim span" in run.stderr


def test_bench_fails_on_simulation_error(tmp_path):
    run = bench(tmp_path, [str(CASES / "trim_broken_top.spice")])
    assert run.returncode != 0
    assert run.stdout == ""
    assert "recalsense_nocell" in run.stderr


def test_bench_fails_on_missing_level(tmp_path):
    run = bench(tmp_path, [str(tmp_path / "absent.spice")])
    assert run.returncode != 0
    assert run.stdout == ""


def test_bench_fails_without_environment():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "bench" / "gaintrim.py")], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert run.stdout == ""


@pytest.mark.parametrize("failure", [TrimReject("check reads disagree", 43, {43: 19.9}, (20.1,) * REREADS),
                                     TrimError("no measurement for code 32")])
def test_bench_fails_on_trim_errors(monkeypatch, capsys, failure):
    module = load_bench()

    def failing(levels, log):
        raise failure

    monkeypatch.setattr(module, "run", failing)
    monkeypatch.setattr(sys, "argv", ["gaintrim.py"])
    assert module.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert str(failure) in output.err


def test_worst_picks_the_largest_error_either_way():
    module = load_bench()
    assert module.worst_pct([19.99, 20.004]) == pytest.approx(0.05, rel=1e-9)
    assert module.worst_pct([20.004, 19.99]) == pytest.approx(0.05, rel=1e-9)
    assert module.worst_pct([20.012, 19.996]) == pytest.approx(0.06, rel=1e-9)
    assert module.worst_pct([19.996, 20.012]) == pytest.approx(0.06, rel=1e-9)


@pytest.mark.parametrize("gains", [[], [20.0, None], [20.0, float("nan")], [20.0, -20.0], ["20.0"]])
def test_worst_rejects_bad_reads(gains):
    with pytest.raises(BenchError):
        load_bench().worst_pct(gains)
