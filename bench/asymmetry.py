#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# asymmetry.py   Mirrored parasitics of the extracted input pair
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CELL     = "recalsense_core"
FLOOR    = 0.5e-15
FRACTION = 0.10
FEMTO    = 1e-15
UNNAMED  = "(unnamed)"

PAIRS = (("inp", "inn"), ("foldp", "foldn"))

# ---------------------------------------------------------------- mirror map

MIRRORED = {"inp": "inn", "foldp": "foldn", "vsp": "vsn", "vref": "fb", "xota_ga": "xota_xm"}
MIRROR   = {**MIRRORED, **{second: first for first, second in MIRRORED.items()}}

# Network strings pa/pb (R1a, R1b) and na/nb (R2a, R2b), should the
# extraction ever keep their schematic names
NETWORK = re.compile(r"^(xnet[_./][pn])([ab])(\d+)$")

# Magic names an unlabelled node after its position and ends the name with
# '#'. The netlist that signoff writes carries such nodes as net_<x>_<y>.
EXTRACTOR = re.compile(r"^.*#$|^net(_n?\d+)+$")

# Pairs from the layout review: figure label, net, neighbour, mirrored net and neighbour
REVIEWED = (
    ("inp_gbr",   "inp",   "gbr", "inn_gbr",   "inn",   "gbr"),
    ("inn_rga",   "inn",   "rga", "inp_rga",   "inp",   "rga"),
    ("inp_vss",   "inp",   "vss", "inn_vss",   "inn",   "vss"),
    ("foldp_vdd", "foldp", "vdd", "foldn_vdd", "foldn", "vdd"),
    ("foldp_inn", "foldp", "inn", "foldn_inp", "foldn", "inp"),
)

# Amplifier nets reached by their local name, after flattening (xota_gbr)
LOCAL = ("gbr", "rga")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$")


class AsymmetryError(Exception):
    """A netlist that cannot be judged."""


@dataclass(frozen=True)
class Comparison:
    first: tuple        # (net, neighbour)
    second: tuple
    first_farads: float
    second_farads: float
    gated: bool = True

    @property
    def ratio(self):
        return bound_ratio(self.first_farads, self.second_farads)

    @property
    def within(self):
        return self.ratio <= 1.0


def bound_ratio(first, second):
    """|Ca - Cb| over the larger of the floor and a tenth of the larger value."""
    return abs(first - second) / max(FLOOR, FRACTION * max(first, second))


# ---------------------------------------------------------------- netlist

def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise AsymmetryError(f"capacitance {text!r} is not a number")
    number = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    if not math.isfinite(number) or number < 0:
        raise AsymmetryError(f"capacitance {text!r} is not a finite value of zero or more")
    return number


def cell_lines(text, cell=CELL):
    """Lines of one subcircuit, continuations joined, comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise AsymmetryError(f"continuation with nothing to continue: {raw!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    body, found, inside = [], 0, False
    for line in joined:
        words = line.lower().split()
        if words[0] == ".subckt":
            if inside:
                raise AsymmetryError(f"nested .subckt: {line!r}")
            inside = len(words) > 1 and words[1] == cell
            found += inside
        elif words[0] == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if found == 0:
        raise AsymmetryError(f"subcircuit {cell} is not in the netlist")
    if found > 1:
        raise AsymmetryError(f"subcircuit {cell} is defined {found} times")
    return body


def couplings(text, cell=CELL):
    """Capacitance between each two nets of the cell, in farads, parallel capacitors summed."""
    total, count = {}, 0
    for line in cell_lines(text, cell):
        words = line.lower().split()
        if not words[0].startswith("c"):
            continue
        if len(words) != 4:
            raise AsymmetryError(f"capacitor line not understood: {line!r}")
        _, first, second, text_value = words
        farads = value(text_value)
        count += 1
        if first != second:
            key = frozenset((first, second))
            total[key] = total.get(key, 0.0) + farads
    if count == 0:
        raise AsymmetryError(f"{cell} has no capacitors")
    return total


# ---------------------------------------------------------------- nets

def named(net):
    return not EXTRACTOR.match(net)


def mirror(net):
    if net in MIRROR:
        return MIRROR[net]
    match = NETWORK.match(net)
    if match:
        return match.group(1) + {"a": "b", "b": "a"}[match.group(2)] + match.group(3)
    return net


def gated(other):
    """A neighbour whose swing the asymmetry turns into an input error.

    A net that is its own mirror (a supply, a loop node, a bias or logic net)
    reaches both sides with one swing, and so do the two pairs themselves. A
    mirrored neighbour outside them (the network's ends and inner nodes, the
    cascodes' drains) is the other side's own node, whose coupling only
    compares like with like; it is reported but does not gate.
    """
    if other == UNNAMED:
        return False
    return mirror(other) == other or other in {net for pair in PAIRS for net in pair}


def nets(capacitance):
    return set().union(*capacitance) if capacitance else set()


def local_net(capacitance, name):
    """The flattened net whose last part is name (gbr finds xota_gbr)."""
    pattern = re.compile(rf"(^|[_./]){re.escape(name)}$")
    found = sorted(net for net in nets(capacitance) if named(net) and pattern.search(net))
    if not found:
        raise AsymmetryError(f"{CELL} has no capacitor on a net {name}")
    if len(found) > 1:
        raise AsymmetryError(f"{CELL} has more than one net {name}: {', '.join(found)}")
    return found[0]


def neighbours(capacitance, net):
    """Capacitance from net to each other net, the extractor's own nets lumped as one."""
    result = {}
    for key, farads in capacitance.items():
        if net in key:
            (other,) = key - {net}
            other = other if named(other) else UNNAMED
            result[other] = result.get(other, 0.0) + farads
    return result


def check_nets(capacitance):
    present = nets(capacitance)
    missing = [net.upper() for pair in PAIRS for net in pair if net not in present]
    if missing:
        raise AsymmetryError(f"{CELL} has no capacitor on {', '.join(missing)}")


# ---------------------------------------------------------------- comparison

def compare(capacitance):
    """Every mirrored comparison of the two pairs, totals first, each once."""
    check_nets(capacitance)
    rows, seen = [], set()
    for first, second in PAIRS:
        first_near = neighbours(capacitance, first)
        second_near = neighbours(capacitance, second)
        rows.append(Comparison((first, "total"), (second, "total"),
                               sum(first_near.values()), sum(second_near.values())))

        others = (set(first_near) | {mirror(net) for net in second_near}) - {first, second}
        for other in sorted(others):
            key = frozenset((frozenset((first, other)), frozenset((second, mirror(other)))))
            if key in seen:
                continue
            seen.add(key)
            rows.append(Comparison((first, other), (second, mirror(other)),
                                   first_near.get(other, 0.0), second_near.get(mirror(other), 0.0),
                                   gated(other)))
    return rows


def worst(rows):
    if not rows:
        raise AsymmetryError("nothing was compared")
    return max(rows, key=lambda row: row.ratio)


def reviewed(capacitance):
    """The review's pairs in their order, as (first label, second label, comparison)."""
    local = {name: local_net(capacitance, name) for name in LOCAL}
    rows = []
    for first_label, first, first_other, second_label, second, second_other in REVIEWED:
        first_other = local.get(first_other, first_other)
        second_other = local.get(second_other, second_other)
        rows.append((first_label, second_label,
                     Comparison((first, first_other), (second, second_other),
                                capacitance.get(frozenset((first, first_other)), 0.0),
                                capacitance.get(frozenset((second, second_other)), 0.0))))
    return rows


# ---------------------------------------------------------------- report

def side(pair):
    net, other = pair
    return f"{net.upper()}-{other if other in (UNNAMED, 'total') else other.upper()}"


def table_line(row):
    status = "ok" if row.within else "OUTSIDE"
    return (f"  {side(row.first):<28} {row.first_farads / FEMTO:10.3f}   "
            f"{side(row.second):<28} {row.second_farads / FEMTO:10.3f}   {row.ratio:8.3f}  {status}")


def report(capacitance):
    rows = compare(capacitance)
    review = reviewed(capacitance)
    judged = [row for row in rows if row.gated] + [row for _, _, row in review]
    mirrored = [row for row in rows if not row.gated]
    worst_row = worst(judged)
    worst_mirrored = worst(mirrored)

    header = f"  {'net-neighbour':<28} {'fF':>10}   {'mirror':<28} {'fF':>10}   {'ratio':>8}  status"
    lines = ["layout review pairs", header]
    lines += [table_line(row) for _, _, row in review]
    for title, group in (("judged", judged), ("mirrored neighbours, reported", mirrored)):
        outside = sorted((row for row in group if not row.within), key=lambda row: -row.ratio)
        lines += ["", f"{title}: outside bounds, {len(outside)} of {len(group)} compared", header]
        lines += [table_line(row) for row in outside] or ["  none"]
    lines += ["", f"worst {side(worst_row.first)} against {side(worst_row.second)}, "
                  f"{worst_row.ratio:.3f} of its bound", ""]

    lines.append(f"asymmetry_worst = {worst_row.ratio:.6g}")
    lines.append(f"asymmetry_mirrored_worst = {worst_mirrored.ratio:.6g}")
    for first_label, second_label, row in review:
        lines.append(f"asymmetry_{first_label}_ff = {row.first_farads / FEMTO:.6g}")
        lines.append(f"asymmetry_{second_label}_ff = {row.second_farads / FEMTO:.6g}")
    return "\n".join(lines)


# ---------------------------------------------------------------- main

def main(arguments):
    if len(arguments) > 1:
        raise AsymmetryError("usage: asymmetry.py [NETLIST]")
    path = arguments[0] if arguments else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise AsymmetryError("no netlist: give its path or set $SIGNOFF_NETLIST")
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise AsymmetryError(f"cannot read {path}: {error}") from error
    print(report(couplings(text)))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except AsymmetryError as error:
        sys.exit(f"asymmetry: {error}")
