#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draws.py   Offset draw spreads from the mismatch record
# ----------------------------------------------------------------------------

# Reads the trim and dac logs that `make mismatch` leaves in build/mismatch
# and writes model/draws.toml, which the model bench's trim yield reads.

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

BITS        = 7
TRIM_TEMP   = 27.0
GAIN        = 20.0
READ_POINTS = ((-40.0, 3.0), (-40.0, 3.6), (85.0, 3.0), (85.0, 3.6))
DAC_CODES   = (0, 1, 2, 4, 8, 16, 32, 64, 127)

FOLDER  = re.compile(r"_temp_(-?[\d.]+)_vdd_([\d.]+)_sample_(\d+)$")
READING = re.compile(r"code\s+(\d+)\s+vout-vref\s+([-+\d.eE]+) mV")
FOUND   = re.compile(r"found code (\d+)")
RAW     = re.compile(r"^raw offset_(\d+) (\S+)\s*$", re.MULTILINE)


class RecordError(RuntimeError):
    pass


# ---------------------------------------------------------------- reading

def read_trim_log(text):
    """Untrimmed offsets at 27 C and at the read point, in volts at the input.

    The search's readings come before 'found code', and the two readings at
    the point (trimmed code, then code 64) after it.
    """
    match = FOUND.search(text)
    if not match:
        raise RecordError("trim log without 'found code'")
    search = [(int(code), float(value)) for code, value in READING.findall(text[:match.start()])]
    after = [(int(code), float(value)) for code, value in READING.findall(text[match.end():])]
    if not search or search[0][0] != 64 or len(after) != 2 or after[1][0] != 64:
        raise RecordError("trim log without code 64 first in the search and last at the point")
    return search[0][1] * 1e-3 / GAIN, after[1][1] * 1e-3 / GAIN


def read_dac_log(text):
    """Input-referred offsets in volts at the dac bench's codes."""
    values = {}
    for code, word in RAW.findall(text):
        try:
            values[int(code)] = float(word)
        except ValueError:
            raise RecordError(f"dac offset at code {code} is not a number: {word!r}") from None
    missing = [code for code in DAC_CODES if code not in values or not math.isfinite(values[code])]
    if missing:
        raise RecordError(f"dac log lacks codes {missing}")
    return values


def collect(record):
    """Offsets by sample and point, and dac readings by sample, from a make mismatch folder."""
    offsets, dac = {}, {}
    for log in sorted(Path(record, "trim").glob("*/command.log")):
        match = FOLDER.search(log.parent.name)
        if not match:
            continue
        point, sample = (float(match[1]), float(match[2])), int(match[3])
        at_trim, at_point = read_trim_log(log.read_text())
        offsets.setdefault(sample, {"trim": at_trim})[point] = at_point
    for log in sorted(Path(record, "dac").glob("*_sample_*/run.log")):
        dac[log.parent.name] = read_dac_log(log.read_text())
    complete = {sample: values for sample, values in offsets.items() if all(p in values for p in READ_POINTS)}
    if len(complete) < 30 or len(complete) != len(offsets) or len(dac) < 30:
        raise RecordError(f"{record} holds {len(complete)} complete trim samples of {len(offsets)} "
                          f"and {len(dac)} dac samples, 30 or more of each and no partial sample needed")
    return complete, dac


# ---------------------------------------------------------------- spreads

def drift_law(offsets):
    """Spread of the offset at 27 C, and of its drift along g(T) = dT + curve dT^2.

    At each read point the drift is regressed on the 27 C offset. The slope
    gives the drift that scales with the offset (fraction), and the residual
    the drift of its own, whose cold and hot values fix the curve.
    """
    samples = sorted(offsets)
    at_trim = np.array([offsets[sample]["trim"] for sample in samples])
    slopes, residuals = {}, {}
    for point in READ_POINTS:
        drift = np.array([offsets[sample][point] for sample in samples]) - at_trim
        slope, intercept = np.polyfit(at_trim, drift, 1)
        slopes[point] = slope
        residuals[point] = drift - (intercept + slope * at_trim)

    cold = np.concatenate([residuals[p] for p in READ_POINTS if p[0] < TRIM_TEMP])
    hot = np.concatenate([residuals[p] for p in READ_POINTS if p[0] > TRIM_TEMP])
    ratio = float(np.dot(cold, hot) / np.dot(cold, cold))
    cold_dt, hot_dt = READ_POINTS[0][0] - TRIM_TEMP, READ_POINTS[2][0] - TRIM_TEMP
    curve = (ratio * cold_dt - hot_dt) / (hot_dt ** 2 - ratio * cold_dt ** 2)

    def shape(dt):
        return dt + curve * dt * dt

    sigma = float(np.std(cold, ddof=1)) / abs(shape(cold_dt))
    fraction = float(np.mean([slopes[p] / shape(p[0] - TRIM_TEMP) for p in READ_POINTS]))
    return {"offset_sigma": float(np.std(at_trim, ddof=1)), "offset_mean": float(np.mean(at_trim)),
            "drift_sigma": sigma, "curve": curve, "fraction": fraction, "samples": len(samples)}


def step_spread(dac):
    """Relative spread of the step (full scale / 127) and of each bit against its share."""
    weights = np.array([[values[1 << bit] - values[0] for bit in range(BITS)] for values in dac.values()])
    full = np.array([values[127] - values[0] for values in dac.values()])
    unit = full / ((1 << BITS) - 1)
    shares = weights / (unit[:, None] * (1 << np.arange(BITS)))
    return {"step_sigma": float(np.std(unit, ddof=1) / np.mean(unit)),
            "bits": [float(value) for value in np.std(shares, axis=0, ddof=1)], "samples": len(full)}


def toml_text(drift, step, source):
    bits = ", ".join(f"{value:.5g}" for value in step["bits"])
    return f"""# ----------------------------------------------------------------------------
# draws.toml   Offset draw spreads for the model's trim yield
# ----------------------------------------------------------------------------
# Generated by model/draws.py from {source} ({drift['samples']} trim
# and {step['samples']} dac samples at tt). Edit the generator, not this file.

[offset]
sigma    = {drift['offset_sigma']:.5g}    # V, input-referred at 27 C, 3.3 V, code 64
mean     = {drift['offset_mean']:.5g}    # V, recorded but not drawn: the corner's block run gives it

[drift]
sigma    = {drift['drift_sigma']:.5g}    # V/K, own drift along g(T) = dT + curve dT^2
curve    = {drift['curve']:.5g}    # 1/K
fraction = {drift['fraction']:.5g}    # 1/K, drift that scales with the offset, along g(T)

[step]
sigma    = {step['step_sigma']:.5g}    # relative, full scale / 127
bits     = [{bits}]    # relative, each bit against its share of the full scale
"""


def main():
    parser = argparse.ArgumentParser(description="offset draw spreads from the mismatch record")
    parser.add_argument("record", nargs="?", default="build/mismatch/spec")
    parser.add_argument("--out", default=str(Path(__file__).with_name("draws.toml")))
    args = parser.parse_args()
    try:
        offsets, dac = collect(args.record)
        text = toml_text(drift_law(offsets), step_spread(dac), "the record of make mismatch")
    except (RecordError, OSError, ValueError) as exc:
        print(f"draws: failed: {exc}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
