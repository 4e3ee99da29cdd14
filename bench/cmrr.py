#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cmrr.py   DC common-mode rejection of the trimmed part
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from recalsense import measure                                        # noqa: E402
from recalsense.measure import MeasureError                           # noqa: E402
from recalsense.session import SessionError                           # noqa: E402
from recalsense.tester import (LEVELS, TRIM_TEMP, TRIM_VDD, BenchError,  # noqa: E402
                               Tester, open_session, setup)
from recalsense.trim import (CODE_MAX, GAIN, GAIN_CODE_MAX, GAIN_CODE_MIN,  # noqa: E402
                             GAIN_NOMINAL_CODE, NOMINAL_CODE, TrimError,  # noqa: E402
                             TrimReject, input_offset, successive_approximation)

# ---------------------------------------------------------------- conditions

SWEEP_START = 0.35
SWEEP_STEP  = 0.05
SHUNT       = 0.05
CORRECTION  = 10e-3

# The gain word's end codes and the untrimmed part, whose figures are only
# reported, are swept at a coarser step, because a whole-IP operating point
# costs over a second here and the network's rejection is smooth in common
# mode.
END_STEP    = 0.2
GAIN_ENDS   = (GAIN_CODE_MIN, GAIN_CODE_MAX)


def rejection(tester, code, gain_code=GAIN_NOMINAL_CODE, step=SWEEP_STEP):
    tester.apply_gain(gain_code)
    try:
        common, output = tester.sweep(code, SWEEP_START, step, SHUNT)
    finally:
        tester.apply_gain(GAIN_NOMINAL_CODE)
    return measure.common_mode_gain(common, output, GAIN)


def decibels(cm_gain):
    return -20 * math.log10(abs(cm_gain))


# ---------------------------------------------------------------- benches

def trimmed(tester, temp, vdd):
    """Trim as production does, then sweep at the row's point at the code found and at 64."""
    tester.condition(TRIM_TEMP, TRIM_VDD)
    result = successive_approximation(tester.measure, tester.check)

    tester.condition(temp, vdd)
    at_code = rejection(tester, result.code)
    at_nominal = rejection(tester, NOMINAL_CODE, step=END_STEP)
    at_ends = [rejection(tester, result.code, gain_code, END_STEP) for gain_code in GAIN_ENDS]
    return {
        "cmrr_db":           min(decibels(value) for value in (at_code, *at_ends)),
        "cmrr_untrimmed_db": decibels(at_nominal),
        "cmrr_gain_low_db":  decibels(at_ends[0]),
        "cmrr_gain_high_db": decibels(at_ends[1]),
        "cm_gain_uvv":       at_code * 1e6,
        "code":              result.code,
    }


def span(tester, temp, vdd):
    """Sweep at the codes nearest -10 mV and +10 mV of correction, from this run's own step."""
    tester.condition(temp, vdd)
    offsets = {code: input_offset(tester.measure(code)) for code in (0, NOMINAL_CODE, CODE_MAX)}
    minus, plus = measure.span_codes(offsets, CORRECTION, NOMINAL_CODE, CODE_MAX)

    below = decibels(rejection(tester, minus))
    above = decibels(rejection(tester, plus))
    return {
        "cmrr_db":       min(below, above),
        "cmrr_minus_db": below,
        "cmrr_plus_db":  above,
        "code_minus":    minus,
        "code_plus":     plus,
        "step_mv":       (offsets[CODE_MAX] - offsets[0]) / CODE_MAX * 1e3,
    }


def span_gain(tester, temp, vdd):
    """The two span codes of span(), each at both ends of the gain word."""
    tester.condition(temp, vdd)
    offsets = {code: input_offset(tester.measure(code)) for code in (0, NOMINAL_CODE, CODE_MAX)}
    minus, plus = measure.span_codes(offsets, CORRECTION, NOMINAL_CODE, CODE_MAX)

    figures = {}
    for code, side in ((minus, "minus"), (plus, "plus")):
        for gain_code, end in zip(GAIN_ENDS, ("low", "high")):
            figures[f"cmrr_{side}_{end}_db"] = decibels(rejection(tester, code, gain_code, END_STEP))
    return {"cmrr_db": min(figures.values()), **figures, "code_minus": minus, "code_plus": plus}


BENCHES = {
    "trimmed":   ("cmrr", "recalsense trimmed common-mode rejection", trimmed),
    "span":      ("cmrr_span", "recalsense common-mode rejection over the trim span", span),
    "span_gain": ("cmrr_span_gain", "recalsense common-mode rejection over the trim span at the gain ends", span_gain),
}


# ---------------------------------------------------------------- main

def run(bench, levels, log):
    name, title, figures = BENCHES[bench]
    conditions = setup(levels)
    with open_session(conditions, name, title, log, shunt=True) as session:
        return figures(Tester(session, log, name), conditions.temp, conditions.vdd)


def main():
    parser = argparse.ArgumentParser(description="common-mode rejection testbench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--levels", nargs="+", default=list(LEVELS),
                        help="files with the levels above the listed cells")
    args = parser.parse_args()
    try:
        figures = run(args.bench, args.levels, sys.stderr)
    except TrimReject as reject:
        print(f"cmrr: part rejected by the trim (1 reject), {reject}", file=sys.stderr)
        return 1
    except (BenchError, MeasureError, SessionError, TrimError, ValueError, OSError) as exc:
        print(f"cmrr: failed: {exc}", file=sys.stderr)
        return 1

    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
