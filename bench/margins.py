#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# margins.py   Saturation margin of every biased transistor
# ----------------------------------------------------------------------------

import fnmatch
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from recalsense.saturation import (PARAMETERS, Reading, SaturationError,       # noqa: E402
                                   kit_mosfets, read_points, rows, schematic_names,
                                   tightest, worst)
from recalsense.tester import (CORE, SCHEMATIC, BenchError, environment,      # noqa: E402
                               run_batch, setup)

LEVELS    = ("ip/wireload.spice",)
CORE_PATH = "xcore."
REFERENCE = 0.5
GAIN      = 20.0
VOUT_BAND = 0.05
SHOWN     = 10


# ---------------------------------------------------------------- exclusions
# Devices that are not meant to be saturated. A pattern that matches nothing
# fails the bench, so that a renamed device cannot drop out of the list unseen.
EXCLUDED = {
    # Enable and trim-pin inverters are logic, and the power-down pulls are
    # off while EN is high, so none carries bias current.
    "logic and power-down": (
        "xbias.xi[1-3][np]", "xbias.xp*",
        "xcore.xota.xp*",
        "xdac.xt[0-6]*", "xdac.xtg[pn]",
        "xdac.xnbd", "xdac.xtpu", "xdac.xtd", "xdac.xgd", "xdac.xpgu", "xdac.xngd",
    ),
    # One switch of each steering pair is off. The conducting one and the
    # bias-pass switches are closed switches, and the dac bench judges the
    # steered current itself.
    "trim DAC switches": ("xdac.xw[pn][0-6]", "xdac.xnbs", "xdac.xm0s"),
    # The tail-reference natives are closed switches above a core common
    # mode of about 0.6 V, where the reference becomes a plain diode.
    "tail-reference natives": ("xcore.xota.xmxa", "xcore.xota.xmxb"),
    # MW is a closed switch at a low common mode and a saturated clamp near
    # the top, so its region changes by design.
    "replica-loop switch": ("xcore.xota.xmw",),
    # Start-up devices are off or pinned to a rail once the bias runs. The
    # tail loop's detector replica and its level shift are closed switches
    # while the loop is healthy.
    "start-up": ("xbias.xms[0-4]", "xcore.xota.xms[pqrslnx]", "xcore.xota.xmd[rp]"),
    # Below the limit the output-current comparators hold their node at a
    # rail, so the reference is in triode and the clamp and its diode are off.
    "current-limit comparators": ("xcore.xota.xl[pn][rkc]",),
    # The gain trim holds logic, its EN header and footer, and closed or open
    # transmission gates in the network's paths.
    "gain trim": ("xgain.xg*", "xgain.xd*", "xgain.xw*"),
}


def exclusion(path):
    if path is None:
        return "layout dummies"
    for group, patterns in EXCLUDED.items():
        if any(fnmatch.fnmatchcase(path, pattern) for pattern in patterns):
            return group
    return None


def check_exclusions(paths):
    for patterns in EXCLUDED.values():
        for pattern in patterns:
            if not fnmatch.filter(paths, pattern):
                raise BenchError(f"exclusion {pattern} matches no device")


# ---------------------------------------------------------------- names

def schematic_paths(devices, netlist_text):
    """Schematic path of each device, and the paths of those drawn reversed.

    The drawn core's devices are matched by their nets; a dummy maps to None.
    """
    paths = {device.path: device.path for device in devices}
    extracted = [device for device in devices if device.path.startswith(CORE_PATH)
                 and device.path.count(".") == 1]
    if not extracted:
        return paths, set()
    schematic = "\n".join((ROOT / name).read_text() for name in SCHEMATIC)
    names = schematic_names(netlist_text, schematic, CORE)
    reversed_paths = set()
    for device in extracted:
        instance = device.path[len(CORE_PATH):]
        if instance not in names:
            raise BenchError(f"{device.path} is not a device of the extracted {CORE}")
        drawn = names[instance]
        paths[device.path] = None if drawn.path is None else CORE_PATH + drawn.path
        if drawn.reversed:
            reversed_paths.add(device.path)
    return paths, reversed_paths


def orient(readings, reversed_paths):
    """Readings of devices drawn with drain and source swapped, in the schematic's orientation.

    BSIM4 gives vds at the terminals as drawn, but vdsat and id of the device
    as it conducts, so only vds turns.
    """
    return {point: {path: Reading(-value.vds, value.vdsat, value.id) if path in reversed_paths else value
                    for path, value in values.items()}
            for point, values in readings.items()}


# ---------------------------------------------------------------- points

def operating_points(vdd):
    """Name, core common mode and VSP - VSN of each operating point."""
    top = vdd - 0.10
    return [
        ("cm0.30_out1.50",         0.30, 0.0500),
        (f"cm{top:.2f}_out1.50",   top,  0.0500),
        ("cm1.65_out1.50",         1.65, 0.0500),
        ("cm1.65_out0.55",         1.65, 0.0025),
        ("cm1.65_out2.45",         1.65, 0.0975),
    ]


def sense_pins(core, difference):
    """VSP and VSN that put the core inputs at core, from (20 VSP + VREF) / 21."""
    positive = (21 * core - REFERENCE) / 20
    return positive, positive - difference


# ---------------------------------------------------------------- deck

def deck_text(header, netlist, levels, vdd):
    return "\n".join([
        "* recalsense saturation margins",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *[f'.include "{level}"' for level in levels],
        "",
        "* supply, sense pins, reference, enable, trim code 64 and gain code 32",
        f"VDD  vdd  0 {vdd}",
        "VSP  sp0  0 1.65",
        "VSN  sn0  0 1.6",
        "RSP  sp0  sp 1",
        "RSN  sn0  sn 1",
        f"VREF ref0 0 {REFERENCE}",
        "RREF ref0 ref 10",
        f"VEN  en0  0 {vdd}",
        "REN  en0  en 1k",
        f"VT6  t60  0 {vdd}",
        *[f"VT{bit}  t{bit}0  0 0" for bit in range(5, -1, -1)],
        *[f"RT{bit}  t{bit}0  t{bit} 1k" for bit in range(6, -1, -1)],
        f"VGH  gh0  0 {vdd}",
        "VGL  gl0  0 0",
        "RG5  gh0  g5 1k",
        *[f"RG{bit}  gl0  g{bit} 1k" for bit in range(4, -1, -1)],
        "",
        "* blocks",
        "XBIAS vdd 0 en nb pb pc nc ent enb recalsense_bias",
        "XDAC  vdd 0 ent enb ref nb t6 t5 t4 t3 t2 t1 t0 fp fn recalsense_trimdac",
        "XGAIN vdd 0 ent enb g5 g4 g3 g2 g1 g0 sp sn spc snc ref refc fbo fb recalsense_gaintrim",
        "XCORE vdd 0 ent enb spc snc refc out fb nb pb pc nc fp fn recalsense_core",
        "XWIRE 0 nb pb pc nc ent enb recalsense_wireload_bias",
        "XWGT  0 spc snc refc fb recalsense_wireload_gaintrim",
        "",
        "* The network closes the loop at DC through LFB, as in ota_ac.",
        "LFB  out  fbo 1e9",
        "CFB  fbo  0  1",
        "",
        "* load",
        "RL out 0 10k",
        "CL out 0 20p",
        "",
    ]) + "\n"


def control_text(devices, points):
    lines = [".control", "set num_threads=1"]
    for name, core, difference in points:
        positive, negative = sense_pins(core, difference)
        lines += [
            "",
            f"alter VSP dc = {positive:.6f}",
            f"alter VSN dc = {negative:.6f}",
            "op",
            f"echo margins point {name}",
            "print v(out)",
        ]
        lines += ["print " + " ".join(device.vector(parameter) for parameter in PARAMETERS)
                  for device in devices]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# ---------------------------------------------------------------- table

def table_text(entries, corner, paths):
    """Every device at every point, judged rows first, tightest first."""
    source = ("the core's devices as drawn and extracted"
              if any(name != path for path, name in paths.items()) else "schematic")
    lines = [
        f"# saturation margins, corner {corner}, {source}; PMOS values keep their negative sign",
        f"{'margin_mv':>10}  {'device':<34}  {'point':<15}  {'vds_v':>9}  {'vdsat_v':>9}  {'id_ua':>10}  judged",
    ]
    for group, row in sorted(entries, key=lambda entry: (entry[0] is not None, entry[1].margin)):
        reading = row.reading
        lines.append(f"{row.margin * 1e3:10.1f}  {label(row.device.path, paths):<34}  {row.point:<15}  "
                     f"{reading.vds:9.4f}  {reading.vdsat:9.4f}  {reading.id * 1e6:10.3f}  "
                     f"{'yes' if group is None else 'no, ' + group}")
    return "\n".join(lines) + "\n"


def label(path, paths):
    name = paths[path]
    if name == path:
        return path
    return f"{name or 'dummy'} ({path})"


# ---------------------------------------------------------------- main

def run(log):
    conditions = setup(LEVELS)
    folder, header, netlist, levels, vdd = (conditions.folder, conditions.header, conditions.netlist,
                                            conditions.levels, conditions.vdd)
    corner = environment("SIGNOFF_CORNER")

    # Devices from the netlists that the deck simulates
    circuit = deck_text(header, netlist, levels, vdd)
    devices = kit_mosfets([netlist.read_text(), *(level.read_text() for level in levels), circuit])
    if not devices:
        raise BenchError("no kit MOSFET found in the netlists")
    paths, reversed_paths = schematic_paths(devices, netlist.read_text())
    check_exclusions([path for path in paths.values() if path is not None])
    points = operating_points(vdd)

    # Operating points
    deck = folder / "margins.sp"
    deck.write_text(circuit + control_text(devices, points))
    stdout = run_batch(folder, deck, "margins.log")

    # The loop must hold VOUT at each point, or the margins describe a dead circuit
    names = [name for name, _, _ in points]
    readings, outputs = read_points(stdout, devices, names)
    readings = orient(readings, reversed_paths)
    for name, _, difference in points:
        expected = GAIN * difference + REFERENCE
        if abs(outputs[name] - expected) > VOUT_BAND:
            raise BenchError(f"VOUT is {outputs[name]:.3f} V at {name}, expected {expected:.3f} V")

    # Margins
    entries = [(exclusion(paths[row.device.path]), row) for row in rows(devices, readings)]
    judged = [row for group, row in entries if group is None]
    (folder / "margins.txt").write_text(table_text(entries, corner, paths))
    print(f"margins: {len(devices)} devices, {len(devices) - len({row.device.path for row in judged})} "
          f"excluded, {len(points)} points", file=log)
    for row in tightest(judged, SHOWN):
        print(f"margins: {row.margin * 1e3:8.1f} mV  {label(row.device.path, paths):<34}  {row.point}", file=log)
    return worst(judged), paths


def main():
    try:
        lowest, paths = run(sys.stderr)
    except (BenchError, SaturationError, OSError, ValueError) as exc:
        print(f"margins: failed: {exc}", file=sys.stderr)
        return 1

    print(f"margin_min_mv = {lowest.margin * 1e3:.4g}")
    print(f"margins: tightest {label(lowest.device.path, paths)} at {lowest.point}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
