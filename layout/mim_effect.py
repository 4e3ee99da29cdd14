#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mim_effect.py   MIM plate-to-plate double count of the extraction
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

MIM = "sky130_fd_pr__cap_mim_m3_1"
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")

# The unit as the benches simulate it (the combined library's continuous
# model, nominal capacitance corner) and as the kit's card of libs.ref gives it
BENCH_CARD = "sky130A/libs.tech/combined/continuous/models_capacitors.spice"
BENCH_VALUES = "sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"
CARD = "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice"
CARD_VALUES = {
    "camimc": "sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice",
    "cpmimc": "sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice",
    "tol_m3": "sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical.spice",
    "m3_dw":  "sky130A/libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice",
}

UNIT_FIELDS = ["size_um", "w_um", "l_um", "bench_ff", "card_ff", "extra_ff"]
FIGURES = [("bandwidth", "bandwidth (kHz)"), ("phase_margin", "phase margin (deg)"), ("cm_step", "cm_step (mV)")]


class EffectError(RuntimeError):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise EffectError(f"{text!r} is not a SPICE number")
    value = float(match[1])
    suffix = match[2].lower()
    if suffix:
        scale = SUFFIXES.get("meg" if suffix.startswith("meg") else suffix[0])
        if scale is None:
            raise EffectError(f"{text!r} has an unknown suffix")
        value *= scale
    if not math.isfinite(value):
        raise EffectError(f"{text!r} is not finite")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise EffectError(f"cannot read {path}: {error}") from None


# ---------------------------------------------------------------- netlist

def parse_netlist(text):
    """MIM units as (line index, nets, w, l) and capacitors as (line index, nets, farad)."""
    units, capacitors = [], []
    for index, line in enumerate(text.splitlines()):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0] in "Xx" and MIM in fields:
            position = fields.index(MIM)
            if position != 3:
                raise EffectError(f"line {index + 1}: a MIM unit needs exactly two plates: {line}")
            sizes = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
            if "w" not in sizes or "l" not in sizes:
                raise EffectError(f"line {index + 1}: a MIM unit without w and l: {line}")
            units.append((index, frozenset(fields[1:3]), spice_number(sizes["w"]), spice_number(sizes["l"])))
        elif fields[0][0] in "Cc":
            if len(fields) < 4:
                raise EffectError(f"line {index + 1}: a capacitor without a value: {line}")
            capacitors.append((index, frozenset(fields[1:3]), spice_number(fields[3])))
    return units, capacitors


def plate_capacitance(capacitors, nets):
    return sum(value for _, pair, value in capacitors if pair == nets)


# ---------------------------------------------------------------- kit model

def card_value(pdk_root, name):
    path = Path(pdk_root) / CARD_VALUES[name]
    match = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+[a-zA-Z]*)", read_text(path))
    if not match:
        raise EffectError(f"{path} does not set {name}")
    return spice_number(match[1])


def bench_value(pdk_root, name):
    """A nominal parameter of the combined library, written {value+corner_factor*shift}."""
    path = Path(pdk_root) / BENCH_VALUES
    number = r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)"
    match = re.search(rf"\b{name}\s*=\s*\{{{number}\+corner_factor\*{number}\}}", read_text(path))
    if not match:
        raise EffectError(f"{path} does not set {name}")
    return float(match[1]) + float(match[2])


def model_parameters(pdk_root):
    card = read_text(Path(pdk_root) / CARD)
    bench = read_text(Path(pdk_root) / BENCH_CARD)
    for name in CARD_VALUES:
        if name not in card:
            raise EffectError(f"the card {CARD} no longer uses {name}")
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        if name not in bench:
            raise EffectError(f"the card {BENCH_CARD} no longer uses {name}")
    parameters = {name: card_value(pdk_root, name) for name in CARD_VALUES}
    parameters.update({name: bench_value(pdk_root, name) for name in ("sw_cap_mim_ca", "sw_cap_mim_dw")})
    return parameters


def bench_capacitance(w, l, parameters):
    """carea of the combined library's card without mismatch, in farad."""
    grow = parameters["sw_cap_mim_dw"] * 1e6
    return parameters["sw_cap_mim_ca"] * (w + grow) * (l + grow)


def card_capacitance(w, l, parameters):
    """czero of the libs.ref card at the typical corner without mismatch, in farad."""
    shrink = (parameters["m3_dw"] + parameters["tol_m3"]) * 1e6
    wc, lc = w + shrink, l + shrink
    return parameters["camimc"] * wc * lc + parameters["cpmimc"] * 2 * (wc + lc)


# ---------------------------------------------------------------- units

def unit_name(size):
    return "mim_" + size.replace(".", "p")


def measure_unit(path):
    """w, l and the plate-to-plate capacitance that the extraction adds, of a lone unit."""
    units, capacitors = parse_netlist(read_text(path))
    if len(units) != 1:
        raise EffectError(f"{path} holds {len(units)} MIM units, not one")
    _, nets, w, l = units[0]
    extra = plate_capacitance(capacitors, nets)
    if extra <= 0:
        raise EffectError(f"{path} has no capacitor between the plates {' '.join(sorted(nets))}")
    return w, l, extra


def units_table(folder, sizes, pdk_root):
    parameters = model_parameters(pdk_root)
    rows = []
    for size in sizes:
        w, l, extra = measure_unit(Path(folder) / f"{unit_name(size)}.spice")
        rows.append({"size_um": size, "w_um": w, "l_um": l,
                     "bench_ff": bench_capacitance(float(size), float(size), parameters) * 1e15,
                     "card_ff": card_capacitance(float(size), float(size), parameters) * 1e15,
                     "extra_ff": extra * 1e15})
    return parameters, rows


def read_units(path):
    lines = list(csv.DictReader(read_text(path).splitlines()))
    if not lines or any(field not in lines[0] for field in UNIT_FIELDS):
        raise EffectError(f"{path} does not hold the columns {','.join(UNIT_FIELDS)}")
    try:
        units = [{"w_um": float(row["w_um"]), "l_um": float(row["l_um"]), "extra_ff": float(row["extra_ff"])}
                 for row in lines]
    except (TypeError, ValueError):
        raise EffectError(f"{path} holds a value that is not a number") from None
    for unit in units:
        if not all(math.isfinite(value) and value > 0 for value in unit.values()):
            raise EffectError(f"{path} holds a size or an extra that is not a positive number")
    return units


# ---------------------------------------------------------------- correction

def strip_double_count(text, units):
    """The netlist with the measured extra taken off each MIM net pair, and the pairs."""
    mims, capacitors = parse_netlist(text)
    if not mims:
        raise EffectError("the netlist holds no MIM unit")

    # Extra to remove per net pair
    removal = {}
    for index, nets, w, l in mims:
        found = [unit for unit in units if math.isclose(unit["w_um"], w, abs_tol=1e-6)
                 and math.isclose(unit["l_um"], l, abs_tol=1e-6)]
        if not found:
            raise EffectError(f"line {index + 1}: no unit was measured at w = {w:g} um, l = {l:g} um")
        count, extra = removal.get(nets, (0, 0.0))
        removal[nets] = (count + 1, extra + found[0]["extra_ff"] * 1e-15)

    # Each pair's capacitors become one, reduced by the extra
    lines = text.splitlines()
    dropped = set()
    pairs = []
    for nets, (count, extra) in removal.items():
        indices = [index for index, pair, _ in capacitors if pair == nets]
        total = plate_capacitance(capacitors, nets)
        if total < extra:
            raise EffectError(f"{' '.join(sorted(nets))}: {total * 1e15:.2f} fF between the plates, "
                              f"less than the {extra * 1e15:.2f} fF of {count} units")
        fields = lines[indices[0]].split()
        lines[indices[0]] = " ".join(fields[:3] + [f"{total - extra:.6g}"])
        dropped.update(indices[1:])
        pairs.append((sorted(nets), count, total, extra))
    kept = [line for index, line in enumerate(lines) if index not in dropped]
    return "\n".join(kept) + "\n", pairs


# ---------------------------------------------------------------- configuration

def scratch_configs(netlist, folder):
    """Copies of the front end's and the crossings' configurations on the given core netlist."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    main = read_text("signoff/recalsense.toml")
    entry = re.compile(r'^(\[\[cell\]\]\nname\s*=\s*"recalsense_core"\n)', re.M)
    if len(entry.findall(main)) != 1:
        raise EffectError("signoff/recalsense.toml has no single [[cell]] entry for recalsense_core")
    main = entry.sub(lambda match: match[1] + f'extracted = "{netlist}"\n', main)
    (folder / "recalsense.toml").write_text(main)

    crossings = read_text("signoff/crossings/recalsense_crossings.toml")
    include = 'include = "signoff/recalsense.toml"'
    if include not in crossings:
        raise EffectError("the crossings' configuration does not include signoff/recalsense.toml")
    (folder / "recalsense_crossings.toml").write_text(crossings.replace(include, f'include = "{folder}/recalsense.toml"'))


# ---------------------------------------------------------------- figures

def read_figure(folder, row):
    path = Path(folder) / "spec" / "values.csv"
    for line in csv.DictReader(read_text(path).splitlines()):
        if line.get("row") == row:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise EffectError(f"{path}: {row} is {line.get('value')!r}") from None
            if not math.isfinite(value):
                raise EffectError(f"{path}: {row} is {line['value']}")
            return value
    raise EffectError(f"{path} holds no {row}")


# ---------------------------------------------------------------- commands

def command_unit(arguments):
    pdk_root = arguments.pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise EffectError("PDK_ROOT is not set")
    parameters, rows = units_table(arguments.folder, arguments.sizes, pdk_root)
    with open(Path(arguments.folder) / "units.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, UNIT_FIELDS)
        writer.writeheader()
        writer.writerows(rows)

    print(f"bench model {BENCH_CARD}, C = sw_cap_mim_ca (w + sw_cap_mim_dw) (l + sw_cap_mim_dw)")
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        print(f"  {name:14s} {parameters[name]:>10.4g}   {BENCH_VALUES}")
    print(f"card {CARD}, C = camimc wc lc + 2 cpmimc (wc + lc), wc = w + m3_dw + tol_m3")
    for name in CARD_VALUES:
        print(f"  {name:14s} {parameters[name]:>10.4g}   {CARD_VALUES[name]}")
    print("models at the drawn size, extra between the plates of the lone extracted unit")
    print(f"{'size (um)':>10s} {'netlist w, l (um)':>18s} {'bench (fF)':>11s} {'card (fF)':>10s} "
          f"{'extra (fF)':>11s} {'extra (%)':>10s}")
    for row in rows:
        netlist = f"{row['w_um']:.3f} x {row['l_um']:.3f}"
        print(f"{row['size_um']:>10s} {netlist:>18s} {row['bench_ff']:11.1f} {row['card_ff']:10.1f} "
              f"{row['extra_ff']:11.2f} {100 * row['extra_ff'] / row['bench_ff']:10.2f}")


def command_strip(arguments):
    units = read_units(arguments.units)
    text, pairs = strip_double_count(read_text(arguments.netlist), units)
    Path(arguments.output).write_text(text)
    print(f"{'plates':24s} {'units':>5s} {'extracted (fF)':>15s} {'removed (fF)':>13s} {'left (fF)':>10s}")
    for nets, count, total, extra in pairs:
        print(f"{' '.join(nets):24s} {count:5d} {total * 1e15:15.2f} {extra * 1e15:13.2f} {(total - extra) * 1e15:10.2f}")
    print(f"{'all':24s} {sum(pair[1] for pair in pairs):5d} {'':15s} {sum(pair[3] for pair in pairs) * 1e15:13.2f}")
    print(f"wrote {arguments.output}")


def command_config(arguments):
    scratch_configs(arguments.netlist, arguments.folder)


def command_table(arguments):
    columns = {"as extracted": arguments.extracted, "without double count": arguments.corrected}
    print("extracted core, with the bias cell, trim DAC and gain trim of the schematic")
    print(f"{'figure':20s} {'where':11s} " + " ".join(f"{name:>20s}" for name in columns) + f" {'change':>8s}")
    for row, label in FIGURES:
        where = arguments.cmstep_corner if row == "cm_step" else arguments.loop_corner
        bench = "cmstep" if row == "cm_step" else "loop"
        values = [read_figure(Path(folder) / bench, row) for folder in columns.values()]
        print(f"{label:20s} {where:11s} " + " ".join(f"{value:20.4g}" for value in values)
              + f" {values[1] - values[0]:+8.3g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="MIM plate-to-plate double count of the extraction")
    commands = parser.add_subparsers(dest="command", required=True)

    unit = commands.add_parser("unit", help="model and extra capacitance of the lone units")
    unit.add_argument("folder")
    unit.add_argument("sizes", nargs="+")
    unit.add_argument("--pdk-root")
    unit.set_defaults(run=command_unit)

    strip = commands.add_parser("strip", help="copy of a netlist without the double count")
    strip.add_argument("netlist")
    strip.add_argument("units")
    strip.add_argument("output")
    strip.set_defaults(run=command_strip)

    config = commands.add_parser("config", help="scratch configurations on a netlist of the core")
    config.add_argument("netlist")
    config.add_argument("folder")
    config.set_defaults(run=command_config)

    table = commands.add_parser("table", help="loop and cmstep figures of both netlists")
    table.add_argument("extracted")
    table.add_argument("corrected")
    table.add_argument("--loop-corner", default="tt")
    table.add_argument("--cmstep-corner", default="ff_cold_hv")
    table.set_defaults(run=command_table)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except EffectError as error:
        print(f"mim_effect: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
