#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pair_char.py   Native pair characterisation at the four corners
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

DECK = Path(__file__).with_name("pair_char.sp")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"

# name, FET corner, VDD, temperature
CORNERS = [
    ("tt",    "tt", 3.3,  27),
    ("ss",    "ss", 3.0, -40),
    ("ff",    "ff", 3.6,  85),
    ("ff_lv", "ff", 3.0,  85),
]

DRAIN_DROP = 0.35
CURRENTS = {"a": 4.375e-6, "b": 17.5e-6}
COLUMNS = ["vg", "vs_a", "vth_a", "gm_a", "gmbs_a", "vdsat_a",
           "vs_b", "vth_b", "gm_b", "gmbs_b", "vdsat_b"]

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def fail(message):
    sys.exit(f"pair_char: {message}")


def gate_points(vdd):
    return [0.30, 0.60, 1.00, 1.65, 2.30, vdd - 0.40, vdd - 0.10]


def corner_deck(process, vdd, temp):
    text = DECK.read_text()
    edits = [
        (r"^\.lib .*$",         f".lib {LIBRARY} {process}"),
        (r"^\.temp .*$",        f".temp {temp}"),
        (r"^\.param vdd = .*$", f".param vdd = {vdd}"),
    ]
    for pattern, line in edits:
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE)
        if count != 1:
            fail(f"{DECK.name}: expected one line matching {pattern}, found {count}")
    return text


def run_corner(process, vdd, temp, workdir):
    (workdir / "pair_char.sp").write_text(corner_deck(process, vdd, temp))
    result = subprocess.run(["ngspice", "-b", "pair_char.sp"], cwd=workdir,
                            capture_output=True, text=True)
    data_file = workdir / "pair_char.dat"
    if result.returncode != 0 or not data_file.exists():
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-8:])
        fail(f"ngspice failed at {process} {vdd} V {temp} C "
             f"(exit {result.returncode})\n{tail}")

    with data_file.open() as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        fail(f"{data_file}: malformed or missing values")
    sweep = {name: rows[:, names.index(name)] for name in COLUMNS if name in names}
    if len(sweep) != len(COLUMNS):
        fail(f"{data_file}: missing vectors {sorted(set(COLUMNS) - set(sweep))}")

    expected = round((vdd - 0.10 - 0.30) / 0.01) + 1
    if len(sweep["vg"]) != expected:
        fail(f"{data_file}: {len(sweep['vg'])} sweep points, expected {expected}")
    return sweep


def device_figures(sweep, side, vdd, temp):
    current = CURRENTS[side]
    thermal_voltage = BOLTZMANN * (temp + 273.15) / CHARGE
    vs = sweep[f"vs_{side}"]
    gm = sweep[f"gm_{side}"]
    n = 1 + sweep[f"gmbs_{side}"] / gm
    gm_id = gm / current

    # EKV interpolation of gm/ID. Treat it as rough, because the kit's model
    # moves gm/ID by only 10 % between 1 uA and 30 uA in this device.
    ratio = np.clip(gm_id * n * thermal_voltage, 1e-3, 1.0)
    ic = ((2 / ratio - 1) ** 2 - 1) / 4

    return {
        "vg": sweep["vg"], "vs": vs, "vgs": sweep["vg"] - vs,
        "vth": sweep[f"vth_{side}"], "vds": vdd - DRAIN_DROP - vs,
        "vdsat": sweep[f"vdsat_{side}"], "gm": gm, "gm_id": gm_id,
        "n": n, "ic": ic,
    }


def pick(figures, vdd):
    indices = []
    for gate in gate_points(vdd):
        index = int(np.argmin(np.abs(figures["vg"] - gate)))
        if abs(figures["vg"][index] - gate) > 1e-3:
            fail(f"gate voltage {gate:.2f} V not in the sweep")
        indices.append(index)
    return indices


def spread_pct(values):
    return 100 * (values.max() - values.min()) / values.min()


def main():
    point_rows = []
    summary_rows = []

    with tempfile.TemporaryDirectory(prefix="pair_char_") as scratch:
        for name, process, vdd, temp in CORNERS:
            workdir = Path(scratch) / name
            workdir.mkdir()
            sweep = run_corner(process, vdd, temp, workdir)

            summary = [name]
            for side in ("a", "b"):
                figures = device_figures(sweep, side, vdd, temp)
                indices = pick(figures, vdd)
                for index in indices:
                    point_rows.append([name, f"{CURRENTS[side] * 1e6:.3f}"] + [
                        f"{figures['vg'][index]:.2f}",
                        f"{figures['vs'][index]:.3f}",
                        f"{figures['vgs'][index]:.3f}",
                        f"{figures['vth'][index]:.3f}",
                        f"{figures['vds'][index]:.3f}",
                        f"{figures['vdsat'][index]:.3f}",
                        f"{figures['gm'][index] * 1e6:.1f}",
                        f"{figures['gm_id'][index]:.2f}",
                        f"{figures['n'][index]:.3f}",
                        f"{figures['ic'][index]:.2f}",
                    ])
                summary += [
                    f"{figures['vs'][0]:.3f}",
                    f"{figures['vds'][-1]:.3f}",
                    f"{figures['n'].max():.3f}",
                    f"{figures['n'].min():.3f}",
                    f"{spread_pct(figures['gm']):.1f}",
                ]
            summary_rows.append(summary)

    print_table(["corner", "ID_uA", "VG", "VS", "VGS", "Vth", "VDS", "VDSsat",
                 "gm_uS", "gm/ID", "n", "IC"], point_rows)
    print()
    print_table(["corner",
                 "VS_bot_4u4", "VDS_top_4u4", "n_max_4u4", "n_min_4u4", "dgm_pct_4u4",
                 "VS_bot_17u5", "VDS_top_17u5", "n_max_17u5", "n_min_17u5", "dgm_pct_17u5"],
                summary_rows)


def print_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    for row in [header] + rows:
        print("  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)))


if __name__ == "__main__":
    main()
