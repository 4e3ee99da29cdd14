#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py   Offset trim testbench on the transistors
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from recalsense.session import Session, SessionError               # noqa: E402
from recalsense.trim import (BITS, COMMON_MODE, NOMINAL_CODE,       # noqa: E402
                             TrimError, input_offset, successive_approximation)

LEVELS      = ("ip/wireload.spice", "ip/recalsense_core.spice", "ip/recalsense.spice")
TRIM_TEMP   = 27.0
TRIM_VDD    = 3.3
REFERENCE   = 0.5


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- deck

def deck_text(header, netlist, levels):
    trim_pins = " ".join(f"trim{bit}" for bit in reversed(range(BITS)))
    lines = [
        "* recalsense offset trim",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *[f'.include "{level}"' for level in levels],
        "",
        "* supply, shorted inputs and reference",
        f"vsupply  vdd      0       dc {TRIM_VDD}",
        f"vcommon  cm       0       dc {COMMON_MODE}",
        "rsp      cm       vsp     1",
        "rsn      cm       vsn     1",
        f"vrefsrc  ref_src  0       dc {REFERENCE}",
        "rref     ref_src  vref    10",
        "",
        "* enable and trim word",
        f"venable  en_src   0       dc {TRIM_VDD}",
        "renable  en_src   en      1k",
    ]
    for bit in reversed(range(BITS)):
        lines += [f"vtrim{bit}   trim{bit}_src 0   dc 0",
                  f"rtrim{bit}   trim{bit}_src trim{bit} 1k"]
    lines += [
        "",
        "* load",
        "cload    vout     0       20p",
        "rload    vout     0       10k",
        "",
        f"xdut vdd 0 vsp vsn vref vout en {trim_pins} recalsense",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- tester

class Tester:
    """Drives the trim pins of one open session and reads VOUT - VREF."""

    def __init__(self, session, log):
        self.session = session
        self.supply = TRIM_VDD
        self.log = log

    def set_supply(self, volts):
        self.supply = volts
        self.session.alter("vsupply", volts)
        self.session.alter("venable", volts)

    def apply(self, code):
        if not 0 <= code < (1 << BITS):
            raise BenchError(f"trim code {code} out of range")
        for bit in range(BITS):
            level = self.supply if code >> bit & 1 else 0.0
            self.session.alter(f"vtrim{bit}", level)

    def measure(self, code):
        self.apply(code)
        self.session.op()
        error = self.session.value("v(vout)") - self.session.value("v(vref)")
        print(f"trim: code {code:3d}  vout-vref {error * 1e3:+10.4f} mV", file=self.log)
        return error


# ---------------------------------------------------------------- main

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set")
    return value


def run(levels, log):
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    temp = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD"))
    levels = [Path(level) if Path(level).is_absolute() else ROOT / level for level in levels]
    for path in (header, netlist, *levels):
        if not path.is_file():
            raise BenchError(f"missing file {path}")

    deck = folder / "trim.sp"
    deck.write_text(deck_text(header, netlist, levels))
    print(f"trim: corner {os.environ.get('SIGNOFF_CORNER', '?')}  process "
          f"{os.environ.get('SIGNOFF_PROCESS', '?')}  seed {os.environ.get('SIGNOFF_SEED', '?')}", file=log)

    session = Session(deck)
    try:
        tester = Tester(session, log)

        # Trim at 27 C and 3.3 V
        session.set_temperature(TRIM_TEMP)
        tester.set_supply(TRIM_VDD)
        result = successive_approximation(tester.measure)
        print(f"trim: found code {result.code}, saturated {result.saturated}", file=log)

        # Row point
        session.set_temperature(temp)
        tester.set_supply(vdd)
        trimmed = input_offset(tester.measure(result.code))
        untrimmed = input_offset(tester.measure(NOMINAL_CODE))
    finally:
        (folder / "trim.log").write_text("\n".join(session.log) + "\n")
        session.close()

    return trimmed, untrimmed, result.code


def main():
    parser = argparse.ArgumentParser(description="offset trim testbench")
    parser.add_argument("--levels", nargs="+", default=list(LEVELS),
                        help="files with the levels above the listed cells")
    args = parser.parse_args()
    try:
        trimmed, untrimmed, code = run(args.levels, sys.stderr)
    except (BenchError, SessionError, TrimError, ValueError, OSError) as exc:
        print(f"trim: failed: {exc}", file=sys.stderr)
        return 1

    print(f"offset_trimmed_mv = {abs(trimmed) * 1e3:.6g}")
    print(f"offset_untrimmed_mv = {untrimmed * 1e3:.6g}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
