#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# placement.py   Centroids, end dummies and wiring of matched groups
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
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
    ("folding_sources",  fingers("XMF1", "ABCD"),              fingers("XMF2", "ABCD"),    True),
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


# ---------------------------------------------------------------- wiring

# The names are the script's own, so each is checked against the drawn
# wiring: Magic extracts the GDS with every generated cell kept as an
# instance, and each instance's terminals give its nets in the top cell.
TOP = "recalsense_core"
MAGIC_TIMEOUT = 600
EXTRACT = """gds readonly true
gds read {gds}
load {top}
select top cell
extract all
ext2spice hierarchy on
ext2spice scale off
ext2spice cthresh infinite
ext2spice subcircuit top on
ext2spice -o wiring.spice
quit -noprompt
"""


def instance_nets(text, top=TOP):
    """Nets of each instance of the top subcircuit of a hierarchical netlist."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise PlacementError("netlist continuation with nothing to continue")
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    nets, inside, found = {}, False, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == top
            found |= inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            if len(words) < 3:
                raise PlacementError(f"instance line not understood: {line!r}")
            # Magic writes the instance XM1A as XXM1A
            nets[words[0][1:]] = frozenset(words[1:-1])
    if not found:
        raise PlacementError(f"the extracted netlist has no subcircuit {top}")
    if not nets:
        raise PlacementError(f"subcircuit {top} of the extracted netlist has no instances")
    return nets


def extract_wiring(gds):
    """Nets of each instance, from Magic's extraction of the GDS."""
    magic = shutil.which("magic")
    if magic is None:
        raise PlacementError("magic is not installed")
    rc = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise PlacementError(f"no Magic setup at {rc} (is PDK_ROOT set?)")
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "wiring.tcl"
        script.write_text(EXTRACT.format(gds=Path(gds).resolve(), top=TOP))
        try:
            subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=folder,
                           stdin=subprocess.DEVNULL, capture_output=True, timeout=MAGIC_TIMEOUT, check=False)
        except subprocess.TimeoutExpired:
            raise PlacementError(f"Magic's extraction of {gds} took over {MAGIC_TIMEOUT} s") from None
        netlist = Path(folder) / "wiring.spice"
        if not netlist.is_file():
            raise PlacementError(f"Magic wrote no netlist for {gds}")
        return instance_nets(netlist.read_text())


def wiring_errors(nets, by_name, groups):
    """Lines naming each group whose drawn wiring disagrees with its names.

    Every transistor of a side must reach one set of nets, and the two
    sides different sets. The resistor units of the two sides must share
    no net but the substrate, since each side is its own strings.
    """
    errors = []
    for group, side_a, side_b, _ in groups:
        missing = [name for name in side_a + side_b if name not in nets]
        if missing:
            raise PlacementError(f"group {group}: the extraction has no instance {', '.join(missing)}")
        if "res_" in by_name[side_a[0]].family:
            # The substrate reaches every unit and is left out
            body = frozenset.intersection(*(nets[name] for name in side_a + side_b))
            shared = (set().union(*(nets[name] for name in side_a))
                      & set().union(*(nets[name] for name in side_b))) - body
            if shared:
                errors.append(f"group {group}: both sides reach {', '.join(sorted(shared))}")
            continue
        sets = []
        for side in (side_a, side_b):
            kinds = {nets[name] for name in side}
            if len(kinds) > 1:
                odd = [name for name in side if nets[name] != nets[side[0]]]
                errors.append(f"group {group}: {', '.join(odd)} wired unlike {side[0]}")
            sets.append(nets[side[0]])
        if sets[0] == sets[1]:
            errors.append(f"group {group}: both sides reach the same nets")
    return errors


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


def spread(boxes, centre):
    """Area-weighted RMS distance of the box centres from a point."""
    total = sum(area(box) for box in boxes)
    return math.sqrt(sum(area(box) * ((box[0] + box[2]) / 2 - centre[0]) ** 2
                         + area(box) * ((box[1] + box[3]) / 2 - centre[1]) ** 2 for box in boxes) / total)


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

def judge(path, groups=GROUPS, out=None, nets=None):
    """Print the tables and the three figures, and return them.

    nets maps each instance to its nets; by default they come from
    Magic's extraction of the same GDS.
    """
    out = out or sys.stdout
    instances = read_instances(path)
    by_name = {instance.name: instance for instance in instances if instance.name is not None}
    check_names(by_name, groups)
    if nets is None:
        nets = extract_wiring(path)

    # The spread, each side's RMS distance from its own centroid, is printed
    # for the reader; a pattern with one side always outside shows in it.
    print(f"{'group':<18} {'side A x, y (um)':>20} {'side B x, y (um)':>20} {'split (um)':>11}"
          f" {'spread A, B (um)':>18}", file=out)
    worst = 0.0
    for group, side_a, side_b, _ in groups:
        first, second, distance = centroid_split(by_name, group, side_a, side_b)
        worst = max(worst, distance)
        spread_a = spread([by_name[name].box for name in side_a], first)
        spread_b = spread([by_name[name].box for name in side_b], second)
        print(f"{group:<18} {first[0]:9.3f}, {first[1]:8.3f} {second[0]:9.3f}, {second[1]:8.3f} {distance:11.3f}"
              f" {spread_a:8.2f}, {spread_b:8.2f}", file=out)

    missing = 0
    print(f"{'run end':<31} {'instance':<10} {'family':<32} verdict", file=out)
    for owners, side, end in run_ends(instances, by_name, groups):
        dummy = is_dummy(end)
        missing += not dummy
        where = f"{'+'.join(owners)} {side}"
        print(f"{where:<31} {end.name or '(unnamed)':<10} {end.family:<32} {'dummy' if dummy else 'NOT A DUMMY'}",
              file=out)

    errors = wiring_errors(nets, by_name, groups)
    for line in errors:
        print(f"wiring: {line}", file=out)

    print(f"placement_centroid_um = {worst:.3f}", file=out)
    print(f"placement_end_dummies_missing = {missing}", file=out)
    print(f"placement_wiring_errors = {len(errors)}", file=out)
    return worst, missing, len(errors)


def main(argv=None):
    parser = argparse.ArgumentParser(description="centroids, end dummies and wiring of the core's matched groups")
    parser.add_argument("gds", nargs="?", default=DEFAULT_GDS, help=f"layout to check (default {DEFAULT_GDS})")
    parser.add_argument("--check", action="store_true",
                        help=f"exit {OUTSIDE} when a split exceeds {MAX_SPLIT} um, a run end is no dummy "
                             "or a group's wiring disagrees with its names")
    parser.add_argument("--wiring", metavar="NETLIST",
                        help="hierarchical netlist of the same layout, in place of Magic's extraction")
    args = parser.parse_args(argv)
    try:
        nets = None
        if args.wiring:
            try:
                nets = instance_nets(Path(args.wiring).read_text())
            except (OSError, UnicodeDecodeError) as error:
                raise PlacementError(f"cannot read {args.wiring}: {error}") from None
        worst, missing, errors = judge(args.gds, nets=nets)
    except PlacementError as error:
        for line in str(error).splitlines():
            print(f"placement: {line}", file=sys.stderr)
        return 1
    if args.check and (worst > MAX_SPLIT or missing > 0 or errors > 0):
        print(f"placement: centroid split {worst:.3f} um (at most {MAX_SPLIT}), "
              f"{missing} run ends without a dummy and {errors} wiring errors (none allowed)", file=sys.stderr)
        return OUTSIDE
    return 0


if __name__ == "__main__":
    sys.exit(main())
