#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py   Offset trim testbench on the transistors
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from recalsense.session import SessionError                           # noqa: E402
from recalsense.tester import (LEVELS, TRIM_TEMP, TRIM_VDD, BenchError,  # noqa: E402
                               Tester, open_session, setup)
from recalsense.trim import (GAIN_CODE_MAX, GAIN_CODE_MIN, GAIN_NOMINAL_CODE,  # noqa: E402
                             NOMINAL_CODE, TrimError, TrimReject, input_offset,
                             successive_approximation)

# The offset is trimmed at mid-scale gain, before the gain trim, which may
# leave the part at either end of GTRIM.
GAIN_CODES = (GAIN_NOMINAL_CODE, GAIN_CODE_MIN, GAIN_CODE_MAX)


def run(levels, log):
    conditions = setup(levels)
    with open_session(conditions, "trim", "recalsense offset trim", log) as session:
        tester = Tester(session, log)

        # Trim at 27 C and 3.3 V
        tester.condition(TRIM_TEMP, TRIM_VDD)
        result = successive_approximation(tester.measure, tester.check)
        print(f"trim: found code {result.code}, saturated {result.saturated}", file=log)

        # Row point, at each gain code the part may ship with
        tester.condition(conditions.temp, conditions.vdd)
        trimmed = {}
        for gain_code in GAIN_CODES:
            tester.apply_gain(gain_code)
            trimmed[gain_code] = input_offset(tester.measure(result.code))
        tester.apply_gain(GAIN_NOMINAL_CODE)
        untrimmed = input_offset(tester.measure(NOMINAL_CODE))

    return trimmed, untrimmed, result.code


def main():
    parser = argparse.ArgumentParser(description="offset trim testbench")
    parser.add_argument("--levels", nargs="+", default=list(LEVELS),
                        help="files with the levels above the listed cells")
    args = parser.parse_args()
    try:
        trimmed, untrimmed, code = run(args.levels, sys.stderr)
    except TrimReject as reject:
        print(f"trim: part rejected (1 reject), {reject}", file=sys.stderr)
        return 1
    except (BenchError, SessionError, TrimError, ValueError, OSError) as exc:
        print(f"trim: failed: {exc}", file=sys.stderr)
        return 1

    print(f"offset_trimmed_mv = {max(abs(value) for value in trimmed.values()) * 1e3:.6g}")
    for gain_code, value in trimmed.items():
        print(f"offset_gain_{gain_code}_mv = {value * 1e3:.6g}")
    print(f"offset_untrimmed_mv = {untrimmed * 1e3:.6g}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
