#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# characteristics.py   Datasheet table from a sign-off report
# ----------------------------------------------------------------------------

import argparse
import csv
import json
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from recalsense.measure import MeasureError                           # noqa: E402
from recalsense.records import read_stamp, spec_rows                  # noqa: E402

RUN       = ROOT / "build" / "signoff" / "recalsense"
CROSSINGS = ROOT / "build" / "crossings"
OUTPUT    = ROOT / "doc" / "characteristics.rst"

EXTRACTED = "extracted core"
SCHEMATIC = "schematic"
MODEL     = "model"

# Parameter and source of every row, in the datasheet's order
ROWS = (
    ("function_typical",     "Gain from EN rising, transient",                      EXTRACTED),
    ("transfer_gain",        "Gain error against 20 V/V, VOUT 0.6 V to 2.5 V",       EXTRACTED),
    ("ugf_cm_variation",     "Amplifier unity-gain spread, core CM 0.3 V to VDD − 0.1 V", EXTRACTED),
    ("bw_cm_variation",      "Bandwidth spread, shunt CM 0.3 V to VDD",             EXTRACTED),
    ("bandwidth",            "−3 dB bandwidth, worst shunt CM",                     EXTRACTED),
    ("phase_margin",         "Loop phase margin, worst shunt CM",                   EXTRACTED),
    ("noise_100k",           "Input noise at 100 kHz, worst shunt CM and trim code", EXTRACTED),
    ("noise_1k",             "Input noise at 1 kHz, worst shunt CM and trim code",  EXTRACTED),
    ("offset_untrimmed",     "Input offset before trim, sigma",                     EXTRACTED),
    ("offset_trimmed",       "Input offset after trim, −40 °C to 85 °C, 3.0 V to 3.6 V", EXTRACTED),
    ("offset_trimmed_tight", "The same against the tighter limit",                  EXTRACTED),
    ("trim_span",            "Trim range, smaller side from code 64",               EXTRACTED),
    ("dac_dnl",              "Trim DAC DNL",                                        EXTRACTED),
    ("cmrr_dc",              "DC CMRR, trimmed, shunt CM 0.3 V to VDD",              EXTRACTED),
    ("cmrr_trim_span",       "DC CMRR at ±10 mV of trim",                           EXTRACTED),
    ("cmrr_cm_gain",         "Common-mode gain, trimmed, mean ± 3 sigma",           EXTRACTED),
    ("cmrr_trim_span_gain",  "DC CMRR at ±10 mV of trim, GTRIM 0 and 63",          EXTRACTED),
    ("gain_trim_span",       "Gain trim reach from 20, smaller side",               EXTRACTED),
    ("gain_trim_step",       "Gain trim step, largest",                             EXTRACTED),
    ("gain_trim_dnl",        "Gain trim DNL, every code",                           EXTRACTED),
    ("gain_trimmed",         "Gain error after trim, −40 °C to 85 °C, 3.0 V to 3.6 V", EXTRACTED),
    ("gain_linearity",       "Departure from the tester's line, 0 to 100 mV",       EXTRACTED),
    ("gain_switch_share",    "Gain trim switches' share of R2",                     EXTRACTED),
    ("cm_step",              "VOUT upset by a shunt CM step, 0.35 V to VDD, 1 µs edges", EXTRACTED),
    ("sat_margin",           "Smallest VDS − VDSAT of the saturated devices",       EXTRACTED),
    ("idle_current",         "Supply current less load, VOUT = VREF",               EXTRACTED),
    ("pin_levels",           "VOUT shift with the pins at VIH and VIL",             EXTRACTED),
    ("pin_levels_idd",       "Supply current less load, pins at VIH and VIL",       EXTRACTED),
    ("power_down",           "Supply current, EN low",                              EXTRACTED),
    ("startup_fast",         "Settling to 10 mV after a 1 µs supply ramp, worst shunt CM", EXTRACTED),
    ("startup_slow",         "Settling to 10 mV after a 1 ms supply ramp, worst shunt CM", EXTRACTED),
    ("en_wakeup",            "Settling to 10 mV after EN rises, worst shunt CM",   EXTRACTED),
    ("en_pulse",             "Settling to 10 mV from the start of a 2 µs EN-low pulse, worst shunt CM", EXTRACTED),
    ("supply_step",          "Settling to 10 mV after a 0.3 V supply step in 1 µs, VSP at VDD", EXTRACTED),
    ("startup_released",     "Start-up device current once settled",                EXTRACTED),
    ("output_short_source",  "Current into VOUT shorted to VSS, 100 mV input",      EXTRACTED),
    ("output_short_sink",    "Current from VOUT shorted to VDD, no input",          EXTRACTED),
    ("psrr_dc",              "Input-referred PSRR at DC, shunt CM 1.65 V and VDD",  EXTRACTED),
    ("psrr_10k",             "Input-referred PSRR at 10 kHz",                       EXTRACTED),
    ("psrr_100k",            "Input-referred PSRR at 100 kHz",                      EXTRACTED),
    ("psrr_1m",              "Input-referred PSRR at 1 MHz",                        EXTRACTED),
    ("vref_current_min",     "VREF pin current, smallest, shunt CM 0.35 V to VDD",  EXTRACTED),
    ("vref_current_max",     "VREF pin current, largest",                           EXTRACTED),
    ("vref_source_max",      "Largest VREF source resistance for 70 dB CMRR",      EXTRACTED),
    ("vref_tolerance",       "VREF tolerance of the stored trim",                   EXTRACTED),
    ("sense_current_difference", "VSP less VSN pin current, largest",              EXTRACTED),
    ("swing_3v0",            "Largest VOUT within 1 %, VDD = 3.0 V",                EXTRACTED),
    ("swing_3v6",            "Largest VOUT within 1 %, VDD = 3.6 V",                EXTRACTED),
    ("above_vdd_100",        "Output error growth, VSP = VDD + 0.1 V",              EXTRACTED),
    ("above_vdd_200",        "Output error growth, VSP = VDD + 0.2 V",              EXTRACTED),
    ("shutdown_pin_current", "Sense and VREF pin current, EN low",                  EXTRACTED),
    ("shutdown_vout",        "VOUT with EN low",                                    EXTRACTED),
    ("dac_conv_pm",          "Trim DAC converter phase margin",                     SCHEMATIC),
    ("dac_conv_settle",      "Trim DAC converter settling from EN",                 SCHEMATIC),
    ("model_bandwidth",      "Model against transistors, −3 dB bandwidth",          MODEL),
    ("trim_yield",           "Model trim yield, 1000 draws, 0.5 mV",                MODEL),
    ("model_trim_yield",     "The same against its own row",                        MODEL),
)

UNITS = {"uV/V": "µV/V", "uA": "µA", "us": "µs", "nV/rtHz": "nV/√Hz"}

RESULT = re.compile(r"(?:stretch row (?P<row>\S+), [^:]*: )?(?P<value>[-+\d.eE]+) (?P<unit>\S+) "
                    r"\((?P<limit>[^)]*)\) at (?P<where>[^;]+)"
                    r"(?:; \d+ values from (?P<least>[-+\d.eE]+) to (?P<greatest>[-+\d.eE]+))?")


# ---------------------------------------------------------------- reading

def read_results(report):
    """Judged figure, unit and place of every row, from report.json's spec check."""
    try:
        spec = json.loads(Path(report).read_text())["checks"]["spec"]
        lines = [(item["name"], item["text"]) for item in spec["items"]]
        lines += [(None, note) for note in spec.get("notes", [])]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"cannot read the spec check of {report}: {error}") from None
    results = {}
    for name, text in lines:
        match = RESULT.match(text)
        if not match:
            continue
        row = name or match["row"]
        if row is None:
            continue
        results[row] = {"value": float(match["value"]), "unit": match["unit"], "where": match["where"].strip()}
        if match["least"] is not None:
            results[row]["range"] = (float(match["least"]), float(match["greatest"]))
    return results


def read_typical(values):
    """Median of each row's values at tt, over its samples and read points."""
    entries = {}
    try:
        with open(values, newline="") as table:
            for line in csv.DictReader(table):
                if line["where"] == "tt" or line["where"].startswith("tt "):
                    entries.setdefault(line["row"], []).append(float(line["value"]))
    except (OSError, KeyError, ValueError) as error:
        raise MeasureError(f"cannot read {values}: {error}") from None
    return {row: statistics.median(numbers) for row, numbers in entries.items()}


def read_crossings(values):
    """Every value of a crossings run, as {row: [(value, where), ...]}."""
    entries = {}
    try:
        with open(values, newline="") as table:
            for line in csv.DictReader(table):
                entries.setdefault(line["row"], []).append((float(line["value"]), line["where"]))
    except (OSError, KeyError, ValueError, TypeError) as error:
        raise MeasureError(f"cannot read {values}: {error}") from None
    if not entries:
        raise MeasureError(f"{values} holds no values")
    return entries


def worse(spec, first, second):
    """The worse of two (value, where) pairs against a row's limits."""
    if "min" in spec and "max" in spec:
        middle = (spec["min"] + spec["max"]) / 2
        return second if abs(second[0] - middle) > abs(first[0] - middle) else first
    if "min" in spec:
        return second if second[0] < first[0] else first
    if "max" in spec:
        return second if second[0] > first[0] else first
    raise MeasureError("a reported row has no worst")


def merge_crossings(results, crossings, limits):
    """Rows whose worst value lies at a crossing take that value and place.

    Rows judged as a statistic over samples are left alone, because the
    crossings run the nominal part only.
    """
    merged = {row: dict(result) for row, result in results.items()}
    for row, values in crossings.items():
        spec = limits.get(row)
        if row not in merged or spec is None or "statistic" in spec or not ("min" in spec or "max" in spec):
            continue
        worst = (merged[row]["value"], merged[row]["where"])
        for value in values:
            worst = worse(spec, worst, value)
        merged[row]["value"], merged[row]["where"] = worst
    return merged


# ---------------------------------------------------------------- table

def number(value):
    return f"{value:.4g}" if abs(value) >= 1e-3 or value == 0 else f"{value:.2e}"


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{number(spec['min'])} to {number(spec['max'])}"
    if "max" in spec:
        return f"≤ {number(spec['max'])}"
    if "min" in spec:
        return f"≥ {number(spec['min'])}"
    return "reported"


def table_text(results, typical, limits, run, rows=ROWS):
    lines = [f".. Generated by bench/characteristics.py from {run}. Edit the generator, not this file.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Parameter", "     - Unit", "     - Limit", "     - Typical",
             "     - Worst", "     - At", "     - Source"]
    for row, parameter, source in rows:
        if row not in results or row not in limits:
            raise MeasureError(f"row {row} is not in the report or the configurations")
        result, spec = results[row], limits[row]
        stretch = " (stretch)" if spec.get("stretch") else ""
        middle = number(typical[row]) if row in typical and "statistic" not in spec else "−"
        worst, where = number(result["value"]), result["where"]
        if not ("min" in spec or "max" in spec or "statistic" in spec):
            # A reported row has no worst, so its spread over the corners is given
            if "range" not in result:
                raise MeasureError(f"reported row {row} has no spread over the corners")
            worst, where = f"{number(result['range'][0])} to {number(result['range'][1])}", "every corner"
        lines += [f"   * - {row}{stretch}", f"     - {parameter}", f"     - {UNITS.get(result['unit'], result['unit'])}",
                  f"     - {limit_text(spec)}", f"     - {middle}", f"     - {worst}",
                  f"     - {where}", f"     - {source}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet characteristics table from a sign-off run")
    parser.add_argument("--run", default=RUN, help="the sign-off run's folder")
    parser.add_argument("--crossings", default=CROSSINGS, help="the folder of make crossings")
    parser.add_argument("--out", default=OUTPUT)
    args = parser.parse_args(argv)
    run, crossings = Path(args.run), Path(args.crossings)
    try:
        limits = spec_rows()
        results = read_results(run / "report.json")
        typical = read_typical(run / "spec" / "values.csv")
        merged = merge_crossings(results, read_crossings(crossings / "spec" / "values.csv"), limits)
        source = (f"signoff run signoff/recalsense.toml at {read_stamp(run.parent / (run.name + '.commit'))} "
                  f"and make crossings at {read_stamp(crossings.parent / (crossings.name + '.commit'))}")
        text = table_text(merged, typical, limits, source)
    except MeasureError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
