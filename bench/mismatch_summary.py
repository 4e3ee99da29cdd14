#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mismatch_summary.py   Statistics of a long mismatch record
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from recalsense.measure import MeasureError                           # noqa: E402
from recalsense.records import CONFIGS, spec_rows                     # noqa: E402

SAMPLE = re.compile(r"^(?P<point>.*?)\s*sample (?P<sample>\d+)$")


class SummaryError(RuntimeError):
    pass


# ---------------------------------------------------------------- limits

def limits(paths=CONFIGS):
    """Row name to (min, max) from the [[spec]] tables of the configurations."""
    try:
        rows = spec_rows(paths)
    except MeasureError as error:
        raise SummaryError(str(error)) from None
    return {name: (spec.get("min"), spec.get("max")) for name, spec in rows.items()}


# ---------------------------------------------------------------- record

def read_record(path):
    """(row, point) to the list of sampled values in a values.csv."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SummaryError(f"cannot read {path}: {error}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise SummaryError(f"{path} does not start with row,where,value")
    record = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) < 3:
            raise SummaryError(f"{path} line {number} has too few fields")
        match = SAMPLE.match(fields[1])
        if not match:
            continue
        try:
            value = float(fields[2])
        except ValueError:
            raise SummaryError(f"{path} line {number}: {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise SummaryError(f"{path} line {number}: value is {fields[2]}")
        record.setdefault((fields[0], match["point"]), []).append(value)
    if not record:
        raise SummaryError(f"{path} holds no sampled values")
    return record


# ---------------------------------------------------------------- statistics

def statistics(values, bounds):
    """Count, mean, sigma, worst, mean -/+ 3 sigma and the count outside the bounds."""
    if len(values) < 2:
        raise SummaryError("statistics need two or more samples")
    low, high = bounds
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    if high is not None and low is None:
        worst = max(values)
    elif low is not None and high is None:
        worst = min(values)
    else:
        worst = max(values, key=lambda value: abs(value - mean))
    outside = sum(1 for value in values
                  if (low is not None and value < low) or (high is not None and value > high))
    return {"count": count, "mean": mean, "sigma": sigma, "worst": worst,
            "low3": mean - 3 * sigma, "high3": mean + 3 * sigma, "outside": outside}


def bounds_text(bounds):
    low, high = bounds
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    if high is not None:
        return f"<= {high:g}"
    return "reported"


def table(record, bounds_by_row):
    """The summary as a reStructuredText simple table."""
    rows = []
    for (row, point), values in sorted(record.items()):
        bounds = bounds_by_row.get(row, (None, None))
        figures = statistics(values, bounds)
        rows.append([row, point, str(figures["count"]), f"{figures['mean']:.4g}", f"{figures['sigma']:.4g}",
                     f"{figures['worst']:.4g}", f"{figures['low3']:.4g} / {figures['high3']:.4g}",
                     bounds_text(bounds), str(figures["outside"])])
    head = ["Row", "Point", "N", "Mean", "Sigma", "Worst", "Mean -/+ 3 sigma", "Limit", "Outside"]
    widths = [max(len(line[index]) for line in rows + [head]) for index in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(head, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in rows]
    lines.append(rule)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="statistics of a mismatch record")
    parser.add_argument("values", help="values.csv of a signoff sim run with --samples")
    args = parser.parse_args(argv)
    try:
        print(table(read_record(args.values), limits()))
    except SummaryError as error:
        print(f"mismatch_summary: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
