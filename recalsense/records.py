# ----------------------------------------------------------------------------
# records.py   Readers for recorded runs and the row limits
# ----------------------------------------------------------------------------

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from recalsense import measure
from recalsense.measure import MeasureError
from recalsense.trim import CODE_MAX, NOMINAL_CODE, input_offset

ROOT      = Path(__file__).resolve().parent.parent
CONFIGS   = (ROOT / "signoff" / "recalsense.limits.toml", ROOT / "signoff" / "recalsense.toml")
DAC_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 63, 127)

HEAD_LINE  = re.compile(r"^trim: corner \S+\s+process \S+\s+seed \d+$")
CODE_LINE  = re.compile(r"^trim: code\s+(\d+)\s+vout-vref\s+(\S+)\s+mV$")
FOUND_LINE = re.compile(r"^trim: found code (\d+), saturated (True|False)$")


# ---------------------------------------------------------------- rows

def spec_rows(paths=CONFIGS):
    """Every [[spec]] table of the configurations, by row name."""
    rows = {}
    for path in paths:
        try:
            table = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasureError(f"cannot read {path}: {error}") from None
        for spec in table.get("spec", []):
            rows[spec["name"]] = spec
    return rows


# ---------------------------------------------------------------- trim bench

@dataclass(frozen=True)
class TrimLog:
    """Input-referred offsets (V) of one trim run, sign kept."""
    code: int
    nominal: float     # code 64, at 27 C and 3.3 V, the search's first reading
    trimmed: float     # found code, at 27 C and 3.3 V
    at_point: float    # found code, at the run's temperature and supply
    untrimmed: float   # code 64, at the run's temperature and supply


def read_trim_log(path):
    """The search at 27 C and 3.3 V, then the found and nominal codes at the run's point."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    search, after, code = {}, [], None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("trim:") or HEAD_LINE.match(line):
            continue
        found = FOUND_LINE.match(line)
        if found:
            if code is not None:
                raise MeasureError(f"{path} line {number}: a second found code")
            code = int(found[1])
            continue
        reading = CODE_LINE.match(line)
        if not reading:
            raise MeasureError(f"{path} line {number} is not a trim reading: {line!r}")
        step = int(reading[1])
        try:
            value = float(reading[2])
        except ValueError:
            raise MeasureError(f"{path} line {number}: {reading[2]!r} is not a number") from None
        if not math.isfinite(value) or step > CODE_MAX:
            raise MeasureError(f"{path} line {number}: {line!r} is out of range")
        if code is not None:
            after.append((step, value))
        elif step in search:
            raise MeasureError(f"{path} line {number}: code {step} is read twice in the search")
        else:
            search[step] = value
    if code is None:
        raise MeasureError(f"{path} has no found code")
    if code not in search or NOMINAL_CODE not in search:
        raise MeasureError(f"{path}: the search did not read the found code {code} and code {NOMINAL_CODE}")
    codes = [step for step, _ in after]
    if codes != [code, NOMINAL_CODE]:
        raise MeasureError(f"{path}: codes {codes} follow the search, not {[code, NOMINAL_CODE]}")
    # The log holds VOUT - VREF in mV
    return TrimLog(code, input_offset(search[NOMINAL_CODE] * 1e-3), input_offset(search[code] * 1e-3),
                   input_offset(after[0][1] * 1e-3), input_offset(after[1][1] * 1e-3))


# ---------------------------------------------------------------- dac bench

def read_dac_log(path):
    """Input-referred offset (V) by measured code of one dac run."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    try:
        raw = measure.read_raw(text, [f"offset_{code}" for code in DAC_CODES])
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return {code: raw[f"offset_{code}"] for code in DAC_CODES}


def read_stamp(path):
    """The commit that a run was made at, as make wrote it beside the run."""
    try:
        stamp = Path(path).read_text().strip()
    except OSError as error:
        raise MeasureError(f"cannot read the run's commit: {error}") from None
    if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", stamp):
        raise MeasureError(f"{path} holds no commit: {stamp!r}")
    return stamp
