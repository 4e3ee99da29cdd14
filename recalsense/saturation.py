# ----------------------------------------------------------------------------
# saturation.py   Saturation margins of the kit's MOSFETs
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass


class SaturationError(Exception):
    """A netlist, reading or table that cannot be judged."""


# ---------------------------------------------------------------- netlist

KIT_MOSFET = re.compile(r"^sky130_fd_pr__([np])fet_\w+$")
PARAMETERS = ("vds", "vdsat", "id")


@dataclass(frozen=True)
class Device:
    path: str           # hierarchical instance path, e.g. xcore.xota.xm1a
    model: str
    polarity: int       # +1 NMOS, -1 PMOS

    def vector(self, parameter):
        """ngspice's name for one operating-point parameter of the device."""
        return f"@m.{self.path}.m{self.model}[{parameter}]"


def _lines(text):
    """Netlist lines with continuations joined, comments dropped, lower case."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise SaturationError(f"continuation with nothing to continue: {raw!r}")
            joined[-1] += " " + line.lstrip()[1:]
            continue
        joined.append(line.strip())
    return [re.sub(r"\s*=\s*", "=", line).lower() for line in joined]


def _instance(line):
    """Name, nets and subcircuit of an X line."""
    words = [word for word in line.split() if "=" not in word and word != "params:"]
    if len(words) < 2:
        raise SaturationError(f"instance without a subcircuit: {line!r}")
    return words[0], words[1:-1], words[-1]


def parse_netlist(texts):
    """Subcircuit bodies and top-level instances of one or more netlist texts."""
    subcircuits, top, _ = parse_cells(texts)
    return subcircuits, top


def parse_cells(texts):
    """Subcircuit bodies, top-level instances and subcircuit ports."""
    subcircuits, top, ports, body = {}, [], {}, None
    for text in texts:
        control = False
        for line in _lines(text):
            word = line.split()[0]
            if word in (".control", ".endc"):
                control = word == ".control"
            elif control:
                continue
            elif word == ".subckt":
                if body is not None:
                    raise SaturationError(f"nested .subckt: {line!r}")
                name = line.split()[1] if len(line.split()) > 1 else ""
                if not name:
                    raise SaturationError(".subckt without a name")
                if name in subcircuits:
                    raise SaturationError(f"subcircuit {name} is defined twice")
                body = subcircuits[name] = []
                ports[name] = [word for word in line.split()[2:] if "=" not in word]
            elif word == ".ends":
                if body is None:
                    raise SaturationError(".ends without .subckt")
                body = None
            elif word.startswith("x"):
                (top if body is None else body).append(_instance(line))
        if body is not None:
            raise SaturationError("netlist ends inside a .subckt")
    return subcircuits, top, ports


def kit_mosfets(texts):
    """Every kit MOSFET reached from the top-level instances, in netlist order."""
    subcircuits, top = parse_netlist(texts)
    devices = []

    def walk(instances, prefix, stack):
        for name, _, cell in instances:
            path = f"{prefix}{name}"
            match = KIT_MOSFET.match(cell)
            if match and cell not in subcircuits:
                devices.append(Device(path, cell, 1 if match.group(1) == "n" else -1))
            elif cell in subcircuits:
                if cell in stack:
                    raise SaturationError(f"subcircuit {cell} instantiates itself")
                walk(subcircuits[cell], f"{path}.", stack | {cell})

    walk(top, "", frozenset())
    return devices


# ---------------------------------------------------------------- extracted cells

def _subcircuits(texts):
    """Ports and instances of every subcircuit, {name: (ports, instances)}."""
    subcircuits, _, ports = parse_cells(texts)
    return {name: (ports[name], body) for name, body in subcircuits.items()}


def _flatten(cells, cell, nets, prefix, path, found):
    ports, instances = cells[cell]
    for name, connections, child in instances:
        named = [nets.get(net, f"{prefix}{net}") for net in connections]
        if KIT_MOSFET.match(child) and child not in cells:
            if len(named) != 4:
                raise SaturationError(f"{path}{name} has {len(named)} terminals")
            drain, gate, source, body = named
            found.setdefault((child, gate, body, frozenset((drain, source))), (f"{path}{name}", drain))
        elif child in cells:
            child_ports = cells[child][0]
            if len(child_ports) != len(named):
                raise SaturationError(f"{name} gives {len(named)} nets to {child}, "
                                      f"which has {len(child_ports)} ports")
            _flatten(cells, child, dict(zip(child_ports, named)), f"{prefix}{name}_", f"{path}{name}.", found)


@dataclass(frozen=True)
class Drawn:
    path: str | None    # schematic path, None for a dummy
    reversed: bool      # drawn with drain and source the other way round


def schematic_names(extracted, schematic, cell):
    """Schematic name and orientation of each kit MOSFET of an extracted cell.

    Devices are matched on their model and nets. The schematic is flattened
    with the net names of a flat extraction (net tail of instance xota
    becomes xota_tail). Parallel fingers share their nets and take the first
    schematic device with those nets. A device with every terminal on one net
    is a dummy; any other device without a schematic match fails.
    """
    drawn = _subcircuits([extracted]).get(cell)
    cells = _subcircuits([schematic])
    if drawn is None or cell not in cells:
        raise SaturationError(f"{cell} is missing from the extracted or the schematic netlist")
    ports = cells[cell][0]
    if ports != drawn[0]:
        raise SaturationError(f"{cell} has ports {drawn[0]} extracted and {ports} in the schematic")
    found = {}
    _flatten(cells, cell, {port: port for port in ports}, "", "", found)

    names = {}
    for name, nets, model in drawn[1]:
        if not KIT_MOSFET.match(model):
            continue
        if len(nets) != 4:
            raise SaturationError(f"{name} has {len(nets)} terminals")
        drain, gate, source, body = nets
        if len(set(nets)) == 1:
            names[name] = Drawn(None, False)
            continue
        key = (model, gate, body, frozenset((drain, source)))
        if key not in found:
            raise SaturationError(f"extracted {name} ({model}, d {drain} g {gate} s {source}) "
                                  f"has no schematic device")
        path, schematic_drain = found[key]
        names[name] = Drawn(path, drain != schematic_drain)
    return names


# ---------------------------------------------------------------- readings

@dataclass(frozen=True)
class Reading:
    vds: float          # terminal convention, negative for a forward PMOS
    vdsat: float
    id: float


def margin(polarity, vds, vdsat):
    """VDS - VDSAT for an NMOS, |VDS| - |VDSAT| for a PMOS, in volts.

    Both values are in the terminal convention. A reversed device or one in
    triode reads negative.
    """
    if polarity not in (1, -1):
        raise SaturationError(f"polarity {polarity} is neither +1 nor -1")
    if not (math.isfinite(vds) and math.isfinite(vdsat)):
        raise SaturationError(f"vds {vds} or vdsat {vdsat} is not finite")
    if polarity * vdsat < 0:
        raise SaturationError(f"vdsat {vdsat} has the wrong sign for polarity {polarity}")
    return polarity * (vds - vdsat)


POINT = re.compile(r"^margins point (\S+)$")
VALUE = re.compile(r"^(@m\.\S+|v\(out\))\s*=\s*(\S+)$")


def read_points(text, devices, points):
    """Readings and VOUT per point from the deck's printed lines.

    BSIM4 prints a PMOS's vds, vdsat and id as source-to-drain values, so
    they are turned to the terminal convention here. Every device must have
    every parameter at every point, exactly once.
    """
    by_vector = {device.vector(parameter).lower(): (device, parameter)
                 for device in devices for parameter in PARAMETERS}
    found = {point: {} for point in points}
    point = None
    for line in text.splitlines():
        line = line.strip()
        marker = POINT.match(line)
        if marker:
            point = marker.group(1)
            if point not in found:
                raise SaturationError(f"unknown point {point}")
            continue
        match = VALUE.match(line)
        if not match:
            continue
        if point is None:
            raise SaturationError(f"value before any point: {line!r}")
        key, word = match.group(1).lower(), match.group(2)
        try:
            value = float(word)
        except ValueError:
            raise SaturationError(f"{key} at {point} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise SaturationError(f"{key} at {point} is {word}")
        if key in found[point]:
            raise SaturationError(f"{key} appears twice at {point}")
        if key != "v(out)" and key not in by_vector:
            raise SaturationError(f"{key} is not a listed device parameter")
        found[point][key] = value

    readings, outputs = {}, {}
    for point in points:
        values = found[point]
        missing = [key for key in ("v(out)", *by_vector) if key not in values]
        if missing:
            raise SaturationError(f"{len(missing)} values missing at {point}, first {missing[0]}")
        outputs[point] = values["v(out)"]
        readings[point] = {
            device.path: Reading(*(device.polarity * values[device.vector(parameter).lower()]
                                   for parameter in PARAMETERS))
            for device in devices
        }
    return readings, outputs


# ---------------------------------------------------------------- table

@dataclass(frozen=True)
class Row:
    point: str
    device: Device
    reading: Reading
    margin: float


def rows(devices, readings):
    """One row per device and point."""
    table = []
    for point, values in readings.items():
        for device in devices:
            reading = values[device.path]
            table.append(Row(point, device, reading, margin(device.polarity, reading.vds, reading.vdsat)))
    return table


def worst(table):
    """The row of smallest margin; the first such row on a tie."""
    if not table:
        raise SaturationError("no rows to judge")
    return min(table, key=lambda row: row.margin)


def tightest(table, count):
    """Each device's worst row, the count tightest devices first."""
    per_device = {}
    for row in table:
        held = per_device.get(row.device.path)
        if held is None or row.margin < held.margin:
            per_device[row.device.path] = row
    return sorted(per_device.values(), key=lambda row: row.margin)[:count]
