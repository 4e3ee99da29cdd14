# ----------------------------------------------------------------------------
# test_cmrr.py   Common-mode rejection testbench on made-up parts
# ----------------------------------------------------------------------------

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from recalsense import measure                                    # noqa: E402
from recalsense.measure import MeasureError                       # noqa: E402
from recalsense.session import Session                            # noqa: E402
from recalsense.tester import deck_text                           # noqa: E402
from recalsense import tester as production                       # noqa: E402
from recalsense.trim import TrimError, TrimReject                 # noqa: E402

spec = importlib.util.spec_from_file_location("cmrr_bench", ROOT / "bench" / "cmrr.py")
cmrr = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cmrr)


class Part:
    """A linear trim and an input-referred common-mode gain that follows the code."""

    def __init__(self, offset_mv, step_mv, cm_gain, step_up_mv=None, gain_ends=None):
        self.offset = offset_mv * 1e-3
        self.step_down = step_mv * 1e-3
        self.step_up = (step_up_mv or step_mv) * 1e-3
        self.cm_gain = cm_gain
        self.gain_ends = gain_ends or {}
        self.gain_code = 32
        self.steps = []
        self.conditions = []
        self.supply = None

    def apply_gain(self, code):
        self.gain_code = code

    def condition(self, celsius, volts):
        self.conditions.append((celsius, volts))
        self.supply = volts

    def measure(self, code):
        step = self.step_up if code >= 64 else self.step_down
        return 20 * (self.offset + step * (code - 64))

    def check(self, code):
        return self.measure(code)

    def sweep(self, code, start, step, shunt):
        self.steps.append((code, self.gain_code, step))
        common = np.arange(start, self.supply + step / 2, step)
        cm_gain = self.cm_gain(code) + self.gain_ends.get(self.gain_code, 0.0)
        return common, 0.5 + 20 * shunt + 20 * cm_gain * (common - start)


def decibels(gain):
    return -20 * math.log10(abs(gain))


# ---------------------------------------------------------------- trimmed part

def test_trimmed_known_answer():
    # -1 mV of offset and 0.2 mV a code trim to code 69
    part = Part(-1.0, 0.2, lambda code: 100e-6 + 2e-6 * (code - 64))
    figures = cmrr.trimmed(part, 85.0, 3.6)
    assert figures["code"] == 69
    assert figures["cm_gain_uvv"] == pytest.approx(110.0, rel=1e-6)
    assert figures["cmrr_db"] == pytest.approx(decibels(110e-6), abs=1e-6)
    assert figures["cmrr_untrimmed_db"] == pytest.approx(80.0, abs=1e-6)
    assert part.conditions == [(27.0, 3.3), (85.0, 3.6)]


def test_trimmed_keeps_the_sign():
    part = Part(1.0, 0.2, lambda code: -100e-6 - 2e-6 * (code - 64))
    figures = cmrr.trimmed(part, -40.0, 3.0)
    assert figures["code"] == 59
    assert figures["cm_gain_uvv"] == pytest.approx(-90.0, rel=1e-6)
    assert figures["cmrr_db"] == pytest.approx(decibels(90e-6), abs=1e-6)


@pytest.mark.parametrize("offset_mv", [14.0, -14.0])
def test_trimmed_rejects_a_part_beyond_the_span(offset_mv):
    part = Part(offset_mv, 0.19, lambda code: 100e-6)
    with pytest.raises(TrimReject, match="beyond the trim span"):
        cmrr.trimmed(part, 85.0, 3.6)
    assert part.conditions == [(27.0, 3.3)]


def test_reject_fails_the_run(monkeypatch, capsys):
    def rejected(bench, levels, log):
        raise TrimReject("offset beyond the trim span", 0, {0: 0.01}, (0.01,) * 4)

    monkeypatch.setattr(cmrr, "run", rejected)
    monkeypatch.setattr(sys, "argv", ["cmrr.py", "trimmed"])
    assert cmrr.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "rejected" in output.err and "beyond the trim span" in output.err


@pytest.mark.parametrize("ends, worst", [({0: 300e-6, 63: 50e-6}, 0), ({0: 50e-6, 63: 300e-6}, 63)])
def test_trimmed_takes_the_worse_gain_end(ends, worst):
    part = Part(-1.0, 0.2, lambda code: 100e-6 + 2e-6 * (code - 64), gain_ends=ends)
    figures = cmrr.trimmed(part, 85.0, 3.6)
    assert figures["cm_gain_uvv"] == pytest.approx(110.0, rel=1e-6)
    assert figures["cmrr_gain_low_db"] == pytest.approx(decibels(110e-6 + ends[0]), abs=1e-6)
    assert figures["cmrr_gain_high_db"] == pytest.approx(decibels(110e-6 + ends[63]), abs=1e-6)
    assert figures["cmrr_db"] == pytest.approx(decibels(110e-6 + ends[worst]), abs=1e-6)
    assert part.gain_code == 32
    assert part.steps == [(69, 32, cmrr.SWEEP_STEP), (64, 32, cmrr.END_STEP),
                          (69, 0, cmrr.END_STEP), (69, 63, cmrr.END_STEP)]


@pytest.mark.parametrize("ends, worst", [({0: 300e-6}, "cmrr_plus_low_db"), ({63: -400e-6}, "cmrr_minus_high_db")])
def test_span_gain_takes_the_worst_of_four(ends, worst):
    # codes 14 and 104 as in the span test, each at gain codes 0 and 63
    part = Part(0.3, 0.2, lambda code: 20e-6 + 1e-6 * (code - 64), step_up_mv=0.25, gain_ends=ends)
    figures = cmrr.span_gain(part, 27.0, 3.3)
    assert (figures["code_minus"], figures["code_plus"]) == (14, 104)
    assert figures["cmrr_db"] == pytest.approx(figures[worst], abs=1e-9)
    expected = {"cmrr_plus_low_db": decibels(60e-6 + 300e-6), "cmrr_minus_high_db": decibels(-30e-6 - 400e-6)}
    assert figures[worst] == pytest.approx(expected[worst], abs=1e-6)
    assert part.gain_code == 32
    assert [step for _, _, step in part.steps] == [cmrr.END_STEP] * 4


# ---------------------------------------------------------------- trim span

@pytest.mark.parametrize("slope, worse", [(3e-6, "plus"), (-3e-6, "minus")])
def test_span_takes_the_worse_side(slope, worse):
    # 0.2 mV a code below 64 and 0.25 mV above: codes 14 and 104
    part = Part(0.3, 0.2, lambda code: 20e-6 + slope * (code - 64), step_up_mv=0.25)
    figures = cmrr.span(part, 27.0, 3.3)
    assert (figures["code_minus"], figures["code_plus"]) == (14, 104)
    plus, minus = decibels(20e-6 + slope * 40), decibels(20e-6 - slope * 50)
    assert figures["cmrr_plus_db"] == pytest.approx(plus, abs=1e-6)
    assert figures["cmrr_minus_db"] == pytest.approx(minus, abs=1e-6)
    assert figures["cmrr_db"] == pytest.approx(min(plus, minus), abs=1e-6)
    assert figures["cmrr_db"] == pytest.approx(figures[f"cmrr_{worse}_db"], abs=1e-6)
    assert figures["step_mv"] == pytest.approx((64 * 0.2 + 63 * 0.25) / 127, rel=1e-9)
    assert part.conditions == [(27.0, 3.3)]


# ---------------------------------------------------------------- bad readings

def test_garbled_sweep_fails():
    class Broken(Part):
        def sweep(self, code, start, step, shunt):
            common, output = super().sweep(code, start, step, shunt)
            output[3] = np.nan
            return common, output

    with pytest.raises(MeasureError):
        cmrr.trimmed(Broken(-1.0, 0.2, lambda code: 1e-4), 27.0, 3.3)
    with pytest.raises(MeasureError):
        cmrr.span(Broken(0.0, 0.2, lambda code: 1e-4), 27.0, 3.3)


def test_missing_reading_fails():
    class Silent(Part):
        def measure(self, code):
            return None if code == 127 else super().measure(code)

    with pytest.raises(TrimError):
        cmrr.span(Silent(0.0, 0.2, lambda code: 1e-4), 27.0, 3.3)


# ---------------------------------------------------------------- tester on a session

def test_shorted_deck_has_no_shunt_source():
    shorted = deck_text("t", "h.spice", "c.spice", [])
    assert "vshunt" not in shorted
    assert "rsn      cm       vsn     1" in shorted
    across = deck_text("t", "h.spice", "c.spice", [], shunt=True)
    assert "vshunt   cm       cmn     dc 0" in across
    assert "rsn      cmn      vsn     1" in across


def test_sweep_on_an_ideal_part(tmp_path):
    (tmp_path / "header.spice").write_text("")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    deck = tmp_path / "ideal.sp"
    deck.write_text(deck_text("ideal part", tmp_path / "header.spice", tmp_path / "cells.spice",
                              [CASES / "cmrr_ideal_top.spice"], shunt=True))
    with Session(deck) as session, open(os.devnull, "w") as log:
        tester = production.Tester(session, log, "cmrr")
        tester.condition(27.0, 3.3)
        common, output = tester.sweep(64, 0.35, 0.05, 0.05)
        assert len(common) == 60
        assert common[0] == pytest.approx(0.35, abs=1e-9)
        assert common[-1] == pytest.approx(3.3, abs=1e-9)
        # the 10 kOhm load draws through the 10 Ohm VREF feed, a factor 1/1.001
        assert output[0] == pytest.approx((0.5 + 1.0 + 0.35e-3) / 1.001, abs=1e-9)
        assert measure.common_mode_gain(common, output) == pytest.approx(50e-6 / 1.001, rel=1e-6)

        # shorted again after the sweep
        assert tester.measure(64) == pytest.approx(1.65e-3, abs=1e-9)


# ---------------------------------------------------------------- testbench failures

def bench(tmp_path, which, levels):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("")
    netlist.write_text("* no cells\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_TEMP="27", SIGNOFF_VDD="3.3",
               SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_SEED="1")
    return subprocess.run([sys.executable, str(ROOT / "bench" / "cmrr.py"), which, "--levels", *levels],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("which", ["trimmed", "span"])
def test_bench_fails_on_simulation_error(tmp_path, which):
    run = bench(tmp_path, which, [str(CASES / "trim_broken_top.spice")])
    assert run.returncode != 0
    assert run.stdout == ""
    assert "recalsense_nocell" in run.stderr


def test_bench_fails_without_environment():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "bench" / "cmrr.py"), "trimmed"], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert run.stdout == ""
