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
from recalsense.trim import (NOMINAL_CODE, TrimError, TrimReject,     # noqa: E402
                             input_offset, successive_approximation)


def run(levels, log):
    conditions = setup(levels)
    with open_session(conditions, "trim", "recalsense offset trim", log) as session:
        tester = Tester(session, log)

        # Trim at 27 C and 3.3 V
        tester.condition(TRIM_TEMP, TRIM_VDD)
        result = successive_approximation(tester.measure, tester.check)
        print(f"trim: found code {result.code}, saturated {result.saturated}", file=log)

        # Row point
        tester.condition(conditions.temp, conditions.vdd)
        trimmed = input_offset(tester.measure(result.code))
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

    print(f"offset_trimmed_mv = {abs(trimmed) * 1e3:.6g}")
    print(f"offset_untrimmed_mv = {untrimmed * 1e3:.6g}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
