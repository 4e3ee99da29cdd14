#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# placement.py   Centroids and end dummies of the matched groups
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

try:
    import klayout.db as kdb
except ImportError:
    kdb = None

DEFAULT_GDS = "build/layout/recalsense_core.gds"

# Bounds of --check; a layout outside them exits with its own status, so a
# caught fault is told apart from a check that could not run
MAX_SPLIT = 0.2
OUTSIDE   = 3


def fingers(prefix, letters):
    return [prefix + letter for letter in letters]


def units(prefix, count):
    return [f"{prefix}{index}" for index in range(1, count + 1)]


# ---------------------------------------------------------------- groups

# Name, side A, side B, and whether the rows holding the group must end in
# dummies of the group's own device family
GROUPS = [
    ("native_pair",      fingers("XM1", "ABCDEFGH"),           fingers("XM2", "ABCDEFGH"), True),
    ("folding_sources",  ["XMF1A", "XMF1B"],                   ["XMF2A", "XMF2B"],         True),
    ("folding_cascodes", ["XMC1A", "XMC1B"],                   ["XMC2A", "XMC2B"],         False),
    ("nmos_mirror",      ["XMN11A", "XMN11B"],                 ["XMN12A", "XMN12B"],       False),
    ("nmos_cascodes",    ["XMN9A", "XMN9B"],                   ["XMN10A", "XMN10B"],       False),
    ("tail",             ["XMTA1", "XMTA2", "XMTB1", "XMTB2"], ["XMRA", "XMRB"],           False),
    ("network_r1",       units("XR1A_", 16),                   units("XR1B_", 16),         True),
    ("network_r2",       units("XR2A_", 20),                   units("XR2B_", 20),         True),
]

DUMMY_PREFIX = "D"

# Devices of a row keep 2 um apart; a wider space ends a run, so the loop's
# own resistor array, 6 um beyond the network's end dummy, starts a run of its own
RUN_GAP = 4.0

# Magic writes the instance name as GDS property 61, and names each generated
# cell after its device with a random six-character suffix.
NAME_PROPERTY = 61
CELL_SUFFIX   = re.compile(r"_[A-Z0-9]{6}$")

Instance = namedtuple("Instance", "index name family box")


class PlacementError(RuntimeError):
    pass


# ---------------------------------------------------------------- reading

def family_of(cell_name):
    return CELL_SUFFIX.sub("", cell_name)


def instance_name(layout, instance):
    if not instance.prop_id:
        return None
    for key, value in layout.properties(instance.prop_id):
        if key == NAME_PROPERTY:
            return str(value)
    return None


def read_instances(path):
    """Instances of the top cell, each with its name, family and box in um."""
    if kdb is None:
        raise PlacementError("the klayout Python module is missing (pip install klayout, or run under $PYTHON_EXE)")
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"{path} does not exist")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PlacementError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PlacementError(f"{path} has {len(tops)} top cells, expected one")

    instances = []
    seen = set()
    for index, instance in enumerate(tops[0].each_inst()):
        name = instance_name(layout, instance)
        if name is not None:
            if name in seen:
                raise PlacementError(f"instance {name} is placed more than once in {path}")
            seen.add(name)
        box = instance.dbbox()
        if box.empty():
            raise PlacementError(f"instance {name or instance.cell.name} is empty")
        instances.append(Instance(index, name, family_of(instance.cell.name),
                                  (box.left, box.bottom, box.right, box.top)))
    if not seen:
        raise PlacementError(f"{path} has no named instances in its top cell")
    return instances


# ---------------------------------------------------------------- centroids

def area(box):
    return (box[2] - box[0]) * (box[3] - box[1])


def centroid(boxes):
    """Area-weighted mean of the box centres."""
    total = sum(area(box) for box in boxes)
    if total <= 0:
        raise PlacementError("a side of a group has no area")
    x = sum(area(box) * (box[0] + box[2]) / 2 for box in boxes) / total
    y = sum(area(box) * (box[1] + box[3]) / 2 for box in boxes) / total
    return x, y


def members(by_name, group, names):
    missing = [name for name in names if name not in by_name]
    if missing:
        raise PlacementError(f"group {group}: no instance named {', '.join(missing)}")
    return [by_name[name] for name in names]


def check_names(by_name, groups):
    """One failure naming the missing instances of every group."""
    problems = []
    for group, side_a, side_b, _ in groups:
        try:
            members(by_name, group, side_a + side_b)
        except PlacementError as error:
            problems.append(str(error))
    if problems:
        raise PlacementError("\n".join(problems))


def centroid_split(by_name, group, side_a, side_b):
    first = centroid([instance.box for instance in members(by_name, group, side_a)])
    second = centroid([instance.box for instance in members(by_name, group, side_b)])
    return first, second, math.dist(first, second)


# ---------------------------------------------------------------- end dummies

def overlaps_in_y(first, second):
    return first.box[1] < second.box[3] and second.box[1] < first.box[3]


def run_of(instances, member):
    """The left-to-right run of the member's family in its row, unbroken by another device or a wide space."""
    row = sorted((other for other in instances if overlaps_in_y(other, member)),
                 key=lambda other: (other.box[0] + other.box[2], other.index))
    position = row.index(member)
    first = last = position
    def joined(left, right):
        return left.family == right.family and right.box[0] - left.box[2] <= RUN_GAP

    while first > 0 and joined(row[first - 1], row[first]):
        first -= 1
    while last < len(row) - 1 and joined(row[last], row[last + 1]):
        last += 1
    return row[first:last + 1]


def is_dummy(instance):
    return (instance.name or "").startswith(DUMMY_PREFIX)


def run_ends(instances, by_name, groups):
    """(groups, side, end instance) for both ends of every run, each run once."""
    runs = {}
    for group, side_a, side_b, needs_dummies in groups:
        if not needs_dummies:
            continue
        for member in members(by_name, group, side_a + side_b):
            run = run_of(instances, member)
            key = (run[0].index, run[-1].index)
            owners, _ = runs.setdefault(key, ([], run))
            if group not in owners:
                owners.append(group)
    ends = []
    for owners, run in runs.values():
        ends.append((owners, "left", run[0]))
        ends.append((owners, "right", run[-1]))
    return ends


# ---------------------------------------------------------------- report

def judge(path, groups=GROUPS, out=None):
    """Print the table and the two figures, and return them."""
    out = out or sys.stdout
    instances = read_instances(path)
    by_name = {instance.name: instance for instance in instances if instance.name is not None}
    check_names(by_name, groups)

    print(f"{'group':<18} {'side A x, y (um)':>20} {'side B x, y (um)':>20} {'split (um)':>11}", file=out)
    worst = 0.0
    for group, side_a, side_b, _ in groups:
        first, second, distance = centroid_split(by_name, group, side_a, side_b)
        worst = max(worst, distance)
        print(f"{group:<18} {first[0]:9.3f}, {first[1]:8.3f} {second[0]:9.3f}, {second[1]:8.3f} {distance:11.3f}",
              file=out)

    missing = 0
    print(f"{'run end':<31} {'instance':<10} {'family':<32} verdict", file=out)
    for owners, side, end in run_ends(instances, by_name, groups):
        dummy = is_dummy(end)
        missing += not dummy
        where = f"{'+'.join(owners)} {side}"
        print(f"{where:<31} {end.name or '(unnamed)':<10} {end.family:<32} {'dummy' if dummy else 'NOT A DUMMY'}",
              file=out)

    print(f"placement_centroid_um = {worst:.3f}", file=out)
    print(f"placement_end_dummies_missing = {missing}", file=out)
    return worst, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="centroids and end dummies of the core's matched groups")
    parser.add_argument("gds", nargs="?", default=DEFAULT_GDS, help=f"layout to check (default {DEFAULT_GDS})")
    parser.add_argument("--check", action="store_true",
                        help=f"exit {OUTSIDE} when a split exceeds {MAX_SPLIT} um or a run end is no dummy")
    args = parser.parse_args(argv)
    try:
        worst, missing = judge(args.gds)
    except PlacementError as error:
        for line in str(error).splitlines():
            print(f"placement: {line}", file=sys.stderr)
        return 1
    if args.check and (worst > MAX_SPLIT or missing > 0):
        print(f"placement: centroid split {worst:.3f} um (at most {MAX_SPLIT}), "
              f"{missing} run ends without a dummy (none allowed)", file=sys.stderr)
        return OUTSIDE
    return 0


if __name__ == "__main__":
    sys.exit(main())
