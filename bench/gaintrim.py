#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gaintrim.py   Gain trim testbench on the transistors
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from recalsense.session import SessionError                           # noqa: E402
from recalsense.tester import (LEVELS, TRIM_TEMP, TRIM_VDD, BenchError,  # noqa: E402
                               Tester, open_session, setup)
from recalsense.trim import (GAIN, GAIN_NOMINAL_CODE, TrimError,      # noqa: E402
                             TrimReject, gain_search, successive_approximation)

EXTREMES = ((-40.0, 3.0), (-40.0, 3.6), (85.0, 3.0), (85.0, 3.6))


def error_pct(gain):
    return (gain / GAIN - 1) * 100


def worst_pct(gains):
    """Largest |gain / GAIN - 1| in percent over the reads."""
    if not gains:
        raise BenchError("no gain read after the trim")
    for gain in gains:
        if isinstance(gain, bool) or not isinstance(gain, (int, float)) or not math.isfinite(gain) or gain <= 0:
            raise BenchError(f"gain {gain!r} is not a finite positive number")
    return max(abs(error_pct(gain)) for gain in gains)


def run(levels, log):
    conditions = setup(levels)
    with open_session(conditions, "gaintrim", "recalsense gain trim", log, shunt=True) as session:
        tester = Tester(session, log, "gaintrim")

        # Offset, then gain, at 27 C and 3.3 V
        tester.condition(TRIM_TEMP, TRIM_VDD)
        offset = successive_approximation(tester.measure, tester.check)
        tester.apply(offset.code)
        result = gain_search(tester.gain, GAIN, tester.gain_check)
        print(f"gaintrim: offset code {offset.code}, gain code {result.code}, "
              f"saturated {result.saturated}", file=log)

        # Trimmed reads over temperature and supply
        gains = []
        for celsius, volts in EXTREMES:
            tester.condition(celsius, volts)
            tester.apply(offset.code)
            gains.append(tester.gain(result.code, f"read {celsius:g} C {volts:g} V"))

        # Mid-scale at the run's point
        tester.condition(conditions.temp, conditions.vdd)
        tester.apply(offset.code)
        untrimmed = tester.gain(GAIN_NOMINAL_CODE, "untrimmed")

    return worst_pct(gains), error_pct(untrimmed), result.code, offset.code


def main():
    parser = argparse.ArgumentParser(description="gain trim testbench")
    parser.add_argument("--levels", nargs="+", default=list(LEVELS),
                        help="files with the levels above the listed cells")
    args = parser.parse_args()
    try:
        trimmed, untrimmed, gain_code, offset_code = run(args.levels, sys.stderr)
    except TrimReject as reject:
        print(f"gaintrim: part rejected (1 reject), {reject}", file=sys.stderr)
        return 1
    except (BenchError, SessionError, TrimError, ValueError, OSError) as exc:
        print(f"gaintrim: failed: {exc}", file=sys.stderr)
        return 1

    print(f"gain_trimmed_pct = {trimmed:.6g}")
    print(f"gain_untrimmed_pct = {untrimmed:.6g}")
    print(f"gain_code = {gain_code}")
    print(f"offset_code = {offset_code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
