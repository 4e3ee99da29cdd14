# ----------------------------------------------------------------------------
# tester.py   Production tester around one ngspice session
# ----------------------------------------------------------------------------

import os
import subprocess
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

from recalsense.session import ERROR_LINE, SETUP, Session
from recalsense.trim import (BITS, COMMON_MODE, GAIN_BITS, GAIN_NOMINAL_CODE, HIGH_INPUT, LOW_INPUT,
                             gain_from_readings)

ROOT = Path(__file__).resolve().parent.parent

LEVELS    = ("ip/wireload.spice", "ip/recalsense.spice")
CORE      = "recalsense_core"
SCHEMATIC = ("ip/recalsense_core.spice", "ip/recalsense_ota.spice", "ip/recalsense_diffnet.spice")
TRIM_TEMP = 27.0
TRIM_VDD  = 3.3
REFERENCE = 0.5


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- deck

def deck_text(title, header, netlist, levels, shunt=False):
    """The part on the tester. With shunt, VSN is fed from vcommon through vshunt."""
    trim_pins = " ".join(f"trim{bit}" for bit in reversed(range(BITS)))
    gain_pins = " ".join(f"gtrim{bit}" for bit in reversed(range(GAIN_BITS)))
    if shunt:
        inputs = ["* supply, inputs across the shunt source, and reference",
                  f"vsupply  vdd      0       dc {TRIM_VDD}",
                  f"vcommon  cm       0       dc {COMMON_MODE}",
                  "vshunt   cm       cmn     dc 0",
                  "rsp      cm       vsp     1",
                  "rsn      cmn      vsn     1"]
    else:
        inputs = ["* supply, shorted inputs and reference",
                  f"vsupply  vdd      0       dc {TRIM_VDD}",
                  f"vcommon  cm       0       dc {COMMON_MODE}",
                  "rsp      cm       vsp     1",
                  "rsn      cm       vsn     1"]
    lines = [
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *[f'.include "{level}"' for level in levels],
        "",
        *inputs,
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
    lines += ["", "* gain trim word at mid-scale"]
    for bit in reversed(range(GAIN_BITS)):
        level = TRIM_VDD if GAIN_NOMINAL_CODE >> bit & 1 else 0
        lines += [f"vgtrim{bit}  gtrim{bit}_src 0  dc {level}",
                  f"rgtrim{bit}  gtrim{bit}_src gtrim{bit} 1k"]
    lines += [
        "",
        "* load",
        "cload    vout     0       20p",
        "rload    vout     0       10k",
        "",
        f"xdut vdd 0 vsp vsn vref vout en {trim_pins} {gain_pins} recalsense",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- tester

class Tester:
    """Drives the supply, trim pins and inputs of one open session."""

    def __init__(self, session, log, name="trim"):
        self.session = session
        self.supply = TRIM_VDD
        self.gain_code = GAIN_NOMINAL_CODE
        self.log = log
        self.name = name

    def set_supply(self, volts):
        self.supply = volts
        self.session.alter("vsupply", volts)
        self.session.alter("venable", volts)
        self.apply_gain(self.gain_code)

    def condition(self, celsius, volts):
        self.session.set_temperature(celsius)
        self.set_supply(volts)

    def drive(self, sources, bits, code, word):
        if not 0 <= code < (1 << bits):
            raise BenchError(f"{word} code {code} out of range")
        for bit in range(bits):
            level = self.supply if code >> bit & 1 else 0.0
            self.session.alter(f"{sources}{bit}", level)

    def apply(self, code):
        self.drive("vtrim", BITS, code, "trim")

    def apply_gain(self, code):
        self.drive("vgtrim", GAIN_BITS, code, "gain trim")
        self.gain_code = code

    def measure(self, code, label=None):
        """VOUT - VREF at one code, inputs shorted at the trim common mode."""
        self.apply(code)
        self.session.op()
        error = self.session.value("v(vout)") - self.session.value("v(vref)")
        print(f"{label or self.name}: code {code:3d}  vout-vref {error * 1e3:+10.4f} mV", file=self.log)
        return error

    def check(self, code):
        """A check read of the trim, logged apart from the search."""
        return self.measure(code, "check")

    def gain(self, code, label=None):
        """Gain at one gain code from VOUT at the two shunt voltages.

        Needs a deck made with shunt=True. The shunt source is set back to
        zero afterwards, so that measure() sees shorted inputs again.
        """
        self.apply_gain(code)
        readings = []
        try:
            for shunt in (LOW_INPUT, HIGH_INPUT):
                self.session.alter("vshunt", shunt)
                self.session.op()
                readings.append(self.session.value("v(vout)"))
        finally:
            self.session.alter("vshunt", 0.0)
        gain = gain_from_readings(*readings)
        print(f"{label or self.name}: gain code {code:2d}  vout {readings[0]:.6f} V, {readings[1]:.6f} V  "
              f"gain {gain:.6f}", file=self.log)
        return gain

    def gain_check(self, code):
        """A check read of the gain trim, logged apart from the search."""
        return self.gain(code, "check")

    def sweep(self, code, start, step, shunt):
        """VSP and VOUT as VSP runs from start to the supply with VSN = VSP - shunt.

        Needs a deck made with shunt=True. The shunt source is set back to
        zero afterwards, so that measure() sees shorted inputs again.
        """
        self.apply(code)
        self.session.alter("vshunt", shunt)
        try:
            self.session.dc("vcommon", start, self.supply, step)
            common = self.session.vector("v(vsp)")
            output = self.session.vector("v(vout)")
        finally:
            self.session.alter("vshunt", 0.0)
        print(f"{self.name}: code {code:3d}  swept {len(common)} points to {self.supply:g} V", file=self.log)
        return common, output


# ---------------------------------------------------------------- run setup

@dataclass(frozen=True)
class Setup:
    folder: Path
    header: Path
    netlist: Path
    levels: tuple
    temp: float
    vdd: float


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set")
    return value


def setup(levels):
    """Files and conditions of one corner and sample, from the sign-off's environment."""
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    temp = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD"))
    levels = tuple(Path(level) if Path(level).is_absolute() else ROOT / level for level in levels)
    for path in (header, netlist, *levels):
        if not path.is_file():
            raise BenchError(f"missing file {path}")
    return Setup(folder, header, netlist, levels, temp, vdd)


def run_batch(folder, deck, log_name, preload=()):
    """Runs ngspice -b on deck in folder, one thread, and returns its output.

    preload holds more .spiceinit lines, such as an osdi line. The output is
    kept in log_name. An error line or a non-zero exit fails.
    """
    (folder / ".spiceinit").write_text("\n".join((*SETUP, *preload)) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / log_name).write_text(output)
    errors = [line for line in output.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        detail = "\n  ".join(errors[:8]) or f"exit status {result.returncode}"
        raise BenchError(f"ngspice failed:\n  {detail}")
    return result.stdout


def describe(name):
    return (f"{name}: corner {os.environ.get('SIGNOFF_CORNER', '?')}  process "
            f"{os.environ.get('SIGNOFF_PROCESS', '?')}  seed {os.environ.get('SIGNOFF_SEED', '?')}")


@contextmanager
def open_session(run, name, title, log, shunt=False):
    """Writes NAME.sp, opens it, and leaves NAME.log beside it however the run ends."""
    deck = run.folder / f"{name}.sp"
    deck.write_text(deck_text(title, run.header, run.netlist, run.levels, shunt))
    print(describe(name), file=log)

    session = Session(deck)
    try:
        yield session
    finally:
        (run.folder / f"{name}.log").write_text("\n".join(session.log) + "\n")
        session.close()
