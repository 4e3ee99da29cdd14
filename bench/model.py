#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py   Model fit, bandwidth comparison and trim yield
# ----------------------------------------------------------------------------

import argparse
import importlib.util
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit                                                 # noqa: E402
from model.fit import FitError                                        # noqa: E402
from recalsense import measure                                        # noqa: E402
from recalsense.measure import MeasureError                           # noqa: E402
from recalsense.session import Session, SessionError                  # noqa: E402
from recalsense.tester import (LEVELS, TRIM_TEMP, TRIM_VDD, BenchError,  # noqa: E402
                               Tester, deck_text, open_session, run_batch, setup)
from recalsense.trim import (BITS, GAIN, GAIN_BITS, GAIN_LIMIT, GAIN_NOMINAL_CODE,  # noqa: E402
                             HIGH_INPUT, LOW_INPUT, NOMINAL_CODE, TrimError, TrimReject,
                             input_offset, shunt_search, successive_approximation, transimpedance)

OSDI  = ROOT / "build" / "model" / "recalsense.osdi"
DRAWS = ROOT / "model" / "draws.toml"

# Core common modes of the open-loop runs, shunt common modes (VSP) of the
# closed-loop and noise runs; None stands for the top of the range.
CORE_POINTS  = (0.30, 0.90, 1.65, 2.40, None)
LOOP_POINTS  = (0.35, 0.90, 1.65, 2.40, None)
NOISE_POINTS = (0.35, 1.65, None)
CENTRE_POINT = 2

DRAW_COUNT  = 1000
DRAW_SEED   = 1729
READ_POINTS = ((-40.0, 3.0), (-40.0, 3.6), (85.0, 3.0), (85.0, 3.6))
LIMIT       = 0.5e-3
TIGHT_LIMIT = 0.25e-3

# Tester noise on every trim reading. It is the front end's own input noise,
# as fitted at the corner, integrated over one reading's noise bandwidth
# (a 1 ms aperture gives 500 Hz) down to 10 Hz, because flicker slower than
# the 100 ms of one part's trim reads as offset. Times the gain of 20.
NOISE_SEED  = 4104
NOISE_LOW   = 10.0
NOISE_HIGH  = 500.0

# Gain trim of the module: a shunt of 1 Ohm nominal within 1 %, 10 mA and
# 90 mA forced through it, and the gain word set so that the transimpedance
# is 20 times the nominal shunt.
GAIN_DRAW_SEED  = 2718
GAIN_NOISE_SEED = 4105
SHUNT_OHMS      = 1.0
SHUNT_TOLERANCE = 0.01
FORCED          = (LOW_INPUT / SHUNT_OHMS, HIGH_INPUT / SHUNT_OHMS)
PATH_CURRENT    = 7e-6

# Gain-trim paths and series resistors, the block alone at the run's corner.
# Each side is driven at its pin with its end open, then at its end with its
# pin held. The pins sit at their levels in the front-end runs.
END_CODES  = (0, (1 << GAIN_BITS) - 1)
PATH_CODES = (END_CODES[0], GAIN_NOMINAL_CODE, END_CODES[1])
PATH_SIDES = {"out": ("fbc", "midn", "out", 1.5, "sn", "snc"),
              "ref": ("refc", "midp", "ref", 0.5, "sp", "spc")}

# Offset and gain points of the tester runs on the transistors
TESTER_POINTS = ((TRIM_TEMP, TRIM_VDD), (-40.0, TRIM_VDD), (85.0, TRIM_VDD), (TRIM_TEMP, 3.0), (TRIM_TEMP, 3.6))

LOAD_R = 10e3
LOAD_C = 20e-12
SHUNT  = 0.05


def generator(name):
    """One of the netlist generators in ip/, for its dimensions."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "ip" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Network and gain-trim dimensions, as ip/ types them out
DIFFNET   = generator("recalsense_diffnet")
GAINTRIM  = generator("recalsense_gaintrim")
RX_PIECES = 4


# ---------------------------------------------------------------- decks

def source_lines(vdd):
    lines = [
        f"VDD  vdd  0 dc {vdd}",
        "VSP  sp0  0 dc 1.65",
        f"VDIF sp0  sn0 dc {SHUNT}",
        "RSP  sp0  sp 1",
        "RSN  sn0  sn 1",
        "VREF ref0 0 dc 0.5",
        "RREF ref0 ref 10",
        f"VEN  en0  0 dc {vdd}",
        "REN  en0  en 1k",
    ]
    for bit in reversed(range(BITS)):
        level = vdd if NOMINAL_CODE >> bit & 1 else 0
        lines += [f"VT{bit}  t{bit}0  0 dc {level}", f"RT{bit}  t{bit}0  t{bit} 1k"]
    for bit in reversed(range(GAIN_BITS)):
        level = vdd if GAIN_NOMINAL_CODE >> bit & 1 else 0
        lines += [f"VG{bit}  g{bit}0  0 dc {level}", f"RG{bit}  g{bit}0  g{bit} 1k"]
    return lines


def top(point, vdd, margin=0.0):
    return vdd - margin if point is None else point


def blocks_deck(run):
    """Open-loop gain of the amplifier over core common mode, and the network's feedback factor.

    LFB closes the loop at DC and CFB opens it for AC, as in the ota_ac
    bench. VDIF drives the shunt for the gain, and VFB drives FB through CFB
    for the feedback factor.
    """
    lines = ["* recalsense model fit, amplifier and network",
             *[f'.include "{path}"' for path in (run.header, run.netlist, *run.levels)], "",
             *source_lines(run.vdd), "",
             "XBIAS vdd 0 en nb pb pc nc ent enb recalsense_bias",
             "XDAC  vdd 0 ent enb ref nb t6 t5 t4 t3 t2 t1 t0 fp fn recalsense_trimdac",
             "XCORE vdd 0 ent enb sp sn ref out fb nb pb pc nc fp fn recalsense_core",
             "XWIRE 0 nb pb pc nc ent enb recalsense_wireload_bias",
             "LFB  out  fb 1e9",
             "CFB  fb   fbac 1",
             "VFB  fbac 0 dc 0",
             f"RL out 0 {LOAD_R:g}",
             f"CL out 0 {LOAD_C:g}",
             "", ".control", "set wr_singlescale", "set wr_vecnames", "alter VDIF ac = 1"]
    for index, point in enumerate(CORE_POINTS, 1):
        core = top(point, run.vdd, 0.1)
        shunt = (21 * core - 0.5) / 20
        lines += [f"alter VSP dc = {shunt:.6f}",
                  f"alter VDIF dc = {SHUNT}",
                  "op",
                  "let cm = (v(xcore.inp) + v(xcore.inn)) / 2",
                  f'echo "raw core_{index} $&cm"',
                  "let r1 = (v(sn) - v(xcore.inn)) / vdif#branch",
                  f'echo "raw r1_{index} $&r1"',
                  "ac dec 20 10 200meg",
                  "let gain = v(out) / (v(xcore.inp) - v(xcore.inn))",
                  "let gre = real(gain)",
                  "let gim = imag(gain)",
                  f"wrdata ota_{index}.dat gre gim"]
        if index == CENTRE_POINT + 1:
            lines += ["let nre = real(v(xcore.inn) / v(sn))",
                      "let nim = imag(v(xcore.inn) / v(sn))",
                      "let pre = real(v(xcore.inp) / v(sn))",
                      "let pim = imag(v(xcore.inp) / v(sn))",
                      "wrdata network_vsn.dat nre nim pre pim"]
    centre = (21 * CORE_POINTS[CENTRE_POINT] - 0.5) / 20
    lines += [f"alter VSP dc = {centre:.6f}",
              "alter VDIF ac = 0",
              "alter VFB ac = 1",
              "ac dec 20 10 200meg",
              "let nre = real(v(xcore.inn) / v(fb))",
              "let nim = imag(v(xcore.inn) / v(fb))",
              "let pre = real(v(xcore.inp) / v(fb))",
              "let pim = imag(v(xcore.inp) / v(fb))",
              "wrdata network_fb.dat nre nim pre pim",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def front_deck(title, includes, vdd):
    """Closed-loop gain, noise and supply current of the front end at code 64.

    The gain code is 32, and the closed-loop gain is also read at the end
    codes at the centre common mode.
    """
    lines = [f"* {title}", *[f'.include "{path}"' for path in includes], "",
             *source_lines(vdd), "",
             "xdut vdd 0 sp sn ref out en t6 t5 t4 t3 t2 t1 t0 g5 g4 g3 g2 g1 g0 recalsense",
             f"RL out 0 {LOAD_R:g}",
             f"CL out 0 {LOAD_C:g}",
             "", ".control", "set wr_singlescale", "set wr_vecnames", "alter VDIF ac = 1"]

    # Noise first, so that its plots are noise1, noise3 and noise5
    for index, point in enumerate(NOISE_POINTS, 1):
        lines += [f"alter VSP dc = {top(point, vdd):.6f}",
                  "noise v(out) VDIF dec 20 100 1meg",
                  f"setplot noise{2 * index - 1}",
                  f"wrdata noise_{index}.dat inoise_spectrum",
                  "setplot const"]
    for index, point in enumerate(LOOP_POINTS, 1):
        lines += [f"alter VSP dc = {top(point, vdd):.6f}",
                  "ac dec 20 1k 100meg",
                  "let closed = abs(v(out))",
                  f"wrdata closed_{index}.dat closed"]

    # The gain-trim paths at the end codes, centre common mode
    lines.append(f"alter VSP dc = {LOOP_POINTS[CENTRE_POINT]:.6f}")
    for code in END_CODES:
        lines += [f"alter VG{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in reversed(range(GAIN_BITS))]
        lines += ["ac dec 20 1k 100meg",
                  "let closed = abs(v(out))",
                  f"wrdata closed_code_{code}.dat closed"]
    lines += [f"alter VG{bit} dc = {vdd if GAIN_NOMINAL_CODE >> bit & 1 else 0}" for bit in reversed(range(GAIN_BITS))]
    lines += ["alter VSP dc = 1.65",
              "op",
              f"let idd = 0 - vdd#branch - v(out) / {LOAD_R:g}",
              'echo "raw idd $&idd"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def word_deck(run):
    """R2 and its gain-trim path against every gain code, the block alone.

    Each path carries PATH_CURRENT, the most feedback current of its half,
    through an R2 of the network's own units, the VREF side ending on 0.5 V
    and the VOUT side on 1.5 V. Every code is swept at the trim point, and
    the end codes at the read points.
    """
    model, length = DIFFNET.UNIT.split(" l=")
    lines = ["* recalsense model fit, gain word",
             *[f'.include "{path}"' for path in (run.header, run.netlist, *run.levels)], "",
             f"VDD  vdd  0 dc {TRIM_VDD}",
             f"VENT ent  0 dc {TRIM_VDD}",
             "VENB enb  0 dc 0",
             "VREF ref  0 dc 0.5",
             "VOUT out  0 dc 1.5",
             f"IP   0    r2p {PATH_CURRENT:g}",
             f"IN   0    r2n {PATH_CURRENT:g}",
             "VSP  sp   0 dc 1.65",
             "VSN  sn   0 dc 1.65",
             "RSPC spc  0 1meg",
             "RSNC snc  0 1meg",
             "VCODE code 0 dc 0"]

    # Pattern source: each pin at the supply or 0 V by its bit, through 1 kOhm
    for bit in reversed(range(GAIN_BITS)):
        weight, carry = 1 << bit, 2 << bit
        lines += [f"BG{bit} g{bit}0 0 V = v(vdd) * (floor((v(code) + 0.5) / {weight}) "
                  f"- 2 * floor((v(code) + 0.5) / {carry}))",
                  f"RG{bit} g{bit}0 g{bit} 1k"]
    lines += ["",
              "XR2P r2p refc 0 recalsense_r2",
              "XR2N r2n fbc  0 recalsense_r2",
              "XGAIN vdd 0 ent enb g5 g4 g3 g2 g1 g0 sp sn spc snc ref refc out fbc recalsense_gaintrim",
              "XWGT  0 spc snc refc fbc recalsense_wireload_gaintrim", "",
              ".subckt recalsense_r2 top bottom vss"]
    nodes = ["top", *[f"n{index:02d}" for index in range(1, DIFFNET.SERIES)], "bottom"]
    for index in range(DIFFNET.SERIES):
        lines.append(f"XU{index + 1:02d} {nodes[index]} {nodes[index + 1]} vss {model} l={length}")
    lines += [".ends recalsense_r2", "", ".control", "set wr_singlescale", "set wr_vecnames"]
    top = (1 << GAIN_BITS) - 1
    for index, (celsius, volts) in enumerate(TESTER_POINTS[:1] + READ_POINTS, 1):
        lines += [f"option temp = {celsius:g}",
                  f"alter VDD dc = {volts:g}",
                  f"alter VENT dc = {volts:g}",
                  f"dc VCODE 0 {top} {1 if index == 1 else top}",
                  f"let rp = (v(r2p) - v(ref)) / {PATH_CURRENT:g}",
                  f"let rn = (v(r2n) - v(out)) / {PATH_CURRENT:g}",
                  f"wrdata word_{index}.dat rp rn"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def path_deck(run):
    """Each gain-trim path and series resistor against frequency, the block alone.

    For each code of PATH_CODES an operating point reads each path's
    resistance from its end to its middle (coarse) and from its middle to its
    pin (fine), and each series resistor's, with PATH_CURRENT through them.
    The current sources stay in place and load nothing in the AC runs.
    """
    lines = ["* recalsense model fit, gain-trim paths",
             *[f'.include "{path}"' for path in (run.header, run.netlist, *run.levels)], "",
             f"VDD   vdd  0    dc {run.vdd}",
             f"VENT  ent  0    dc {run.vdd}",
             "VENB  enb  0    dc 0",
             "VSP   sp   0    dc 1.65",
             "VSN   sn   0    dc 1.65"]
    for end, _, pin, level, _, inner in PATH_SIDES.values():
        lines += [f"V{pin.upper():<4} {pin:<4} 0    dc {level}",
                  f"I{end.upper():<4} 0    {end:<4} dc {PATH_CURRENT:g}",
                  f"I{inner.upper():<4} {inner:<4} 0    dc {PATH_CURRENT:g}"]
    lines += [f"VG{bit}   g{bit}   0    dc 0" for bit in reversed(range(GAIN_BITS))]
    lines += ["",
              "XGAIN vdd 0 ent enb g5 g4 g3 g2 g1 g0 sp sn spc snc ref refc out fbc recalsense_gaintrim",
              "XWGT  0 spc snc refc fbc recalsense_wireload_gaintrim", "",
              ".control", "set wr_singlescale", "set wr_vecnames"]
    for code in PATH_CODES:
        lines += [f"alter VG{bit} dc = {run.vdd if code >> bit & 1 else 0}" for bit in reversed(range(GAIN_BITS))]
        lines.append("op")
        for side, (end, middle, pin, _, outer, inner) in PATH_SIDES.items():
            lines += [f'let coarse = (v({end}) - v(xgain.{middle})) / {PATH_CURRENT:g}',
                      f'echo "raw coarse_{side}_{code} $&coarse"',
                      f'let fine = (v(xgain.{middle}) - v({pin})) / {PATH_CURRENT:g}',
                      f'echo "raw fine_{side}_{code} $&fine"',
                      f'let series = (v({outer}) - v({inner})) / {PATH_CURRENT:g}',
                      f'echo "raw series_{side}_{code} $&series"']
        for side, (end, middle, pin, _, outer, inner) in PATH_SIDES.items():
            probes = {"e": f"v({end})", "m": f"v(xgain.{middle})", "p": f"-i(v{pin})", "x": f"v({inner})"}
            columns = [(f"{name}{part}", f"{part}({probe})") for name, probe in probes.items()
                       for part in ("real", "imag")]
            lines += [f"alter V{pin.upper()} ac = 1", f"alter V{outer.upper()} ac = 1",
                      f"ac dec 20 10k {fit.PATH_TOP:g}",
                      *[f"let {name} = {value}" for name, value in columns],
                      f"wrdata path_{side}_{code}_pin.dat {' '.join(name for name, _ in columns)}",
                      f"alter V{pin.upper()} ac = 0", f"alter V{outer.upper()} ac = 0",
                      f"alter I{end.upper()} ac = 1",
                      f"ac dec 20 10k {fit.PATH_TOP:g}",
                      *[f"let {name} = {value}" for name, value in columns[:4]],
                      f"wrdata path_{side}_{code}_end.dat {' '.join(name for name, _ in columns[:4])}",
                      f"alter I{end.upper()} ac = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_files(folder, parameters):
    """The model card and a recalsense cell that holds one instance of it."""
    card = folder / "model_card.spice"
    card.write_text("* recalsense model card\n.model recalsense_va recalsense\n")
    values = "\n".join(f"+ {name}={value:.9g}" for name, value in sorted(parameters.items()))
    cell = folder / "model_cell.spice"
    cell.write_text("* recalsense front end as its Verilog-A model\n"
                    ".subckt recalsense VDD VSS VSP VSN VREF VOUT EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0\n"
                    "+ GTRIM5 GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0\n"
                    "ndut VDD VSS VSP VSN VREF VOUT EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0\n"
                    "+ GTRIM5 GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 recalsense_va\n"
                    f"{values}\n.ends recalsense\n")
    return card, cell


# ---------------------------------------------------------------- block runs

def read_complex(path, real, imag):
    table = measure.read_table(path, (real, imag))
    return table["frequency"], table[real] + 1j * table[imag]


def amplifier_runs(run, log):
    deck = run.folder / "blocks.sp"
    deck.write_text(blocks_deck(run))
    output = run_batch(run.folder, deck, "blocks.log")
    keys = [f"core_{index}" for index in range(1, len(CORE_POINTS) + 1)]
    keys += [f"r1_{index}" for index in range(1, len(CORE_POINTS) + 1)]
    raw = measure.read_raw(output, keys)

    fits, common_modes = [], []
    for index in range(1, len(CORE_POINTS) + 1):
        frequency, gain = read_complex(run.folder / f"ota_{index}.dat", "gre", "gim")
        fitted = fit.fit_amplifier(frequency, gain, LOAD_R, LOAD_C)
        print(f"model: core {raw[f'core_{index}']:.3f} V  gm1 {fitted['gm1'] * 1e6:.2f} uS  "
              f"gm2 {fitted['gm2'] * 1e3:.3f} mS  "
              f"ro1 {fitted['ro1'] / 1e6:.1f} MOhm  residual {fitted['worst_residual']:.3f}", file=log)
        fits.append(fitted)
        common_modes.append(raw[f"core_{index}"])

    law = fit.gm1_law(common_modes, [item["gm1"] for item in fits])
    centre = fits[CENTRE_POINT]
    r1 = raw[f"r1_{CENTRE_POINT + 1}"]
    responses, sweeps = {}, []
    for drive in ("vsn", "fb"):
        table = measure.read_table(run.folder / f"network_{drive}.dat", ("nre", "nim", "pre", "pim"))
        responses[(drive, "inn")] = table["nre"] + 1j * table["nim"]
        responses[(drive, "inp")] = table["pre"] + 1j * table["pim"]
        frequency = table["frequency"]
        sweeps.append(frequency)
    if not np.array_equal(*sweeps):
        raise BenchError("the network sweeps have different frequencies")
    network = fit.fit_network(frequency, responses, r1)
    print(f"model: network residual {network.pop('network_residual'):.3f}", file=log)
    parameters = {**law, **network,
                  "ro1": centre["ro1"], "gm2": centre["gm2"],
                  "ro2": centre["ro2"], "cc": centre["cc"]}
    worst = max(item["worst_residual"] for item in fits)
    return parameters, worst


def word_runs(run, log):
    """The gain word's bit weights at the trim point, and its drift at the read points."""
    folder = run.folder / "word"
    folder.mkdir(exist_ok=True)
    deck = folder / "word.sp"
    deck.write_text(word_deck(run))
    run_batch(folder, deck, "word.log")
    tables = [measure.read_table(folder / f"word_{index}.dat", ("v-sweep", "rp", "rn"))
              for index in range(1, len(READ_POINTS) + 2)]
    paths = [(table["v-sweep"], (table["rp"] + table["rn"]) / 2) for table in tables]
    word = fit.gain_word(*paths[0])
    weights = [word[f"gw{bit}"] for bit in range(GAIN_BITS)]
    drift = fit.span_drift(*paths)
    print("model: gain word " + "  ".join(f"{value * 100:.5f}" for value in weights)
          + f" %  departure {word['word_error_lsb']:.4f} LSB  drift at the read points {drift * 100:.5f} %",
          file=log)
    return word, drift


def path_runs(run, log):
    """Series resistors and gain-trim paths: resistances at code 0, capacitances over the path codes.

    Returns the model's parameters, the worst fit residual and the DC
    resistances of every code, for the check of the word's split.
    """
    folder = run.folder / "path"
    folder.mkdir(exist_ok=True)
    deck = folder / "path.sp"
    deck.write_text(path_deck(run))
    output = run_batch(folder, deck, "path.log")
    keys = [f"{piece}_{side}_{code}" for piece in ("coarse", "fine", "series")
            for side in PATH_SIDES for code in PATH_CODES]
    raw = measure.read_raw(output, keys)
    parameters, residual = path_fit(folder, raw, log)
    return parameters, residual, raw


def path_fit(folder, raw, log):
    """The path and series parameters from the path deck's sweeps in folder and its DC readings."""
    columns = [f"{name}{part}" for name in "empx" for part in ("real", "imag")]
    parameters, residuals, series, frequency = {}, [], [], None
    for side in PATH_SIDES:
        codes = []
        for code in PATH_CODES:
            pin = measure.read_table(folder / f"path_{side}_{code}_pin.dat", columns)
            end = measure.read_table(folder / f"path_{side}_{code}_end.dat", columns[:4])
            frequency = pin["frequency"] if frequency is None else frequency
            if not (np.array_equal(frequency, pin["frequency"]) and np.array_equal(frequency, end["frequency"])):
                raise BenchError(f"the path sweeps of {side} at code {code} have different frequencies")
            responses = {("pin", "end"): complex_column(pin, "e"), ("pin", "middle"): complex_column(pin, "m"),
                         ("pin", "current"): complex_column(pin, "p"), ("end", "end"): complex_column(end, "e"),
                         ("end", "middle"): complex_column(end, "m")}
            codes.append((raw[f"coarse_{side}_{code}"], raw[f"fine_{side}_{code}"], responses))
            if code == PATH_CODES[0]:
                resistance = raw[f"series_{side}_{code}"]
                series.append((resistance, *fit.fit_series(frequency, complex_column(pin, "x"), resistance)))
        found = fit.fit_path(frequency, codes)
        residuals += found.pop("residuals")
        parameters.update({f"c{name}_{side}": value for name, value in found.items()})
        parameters[f"rcoarse_{side}"], parameters[f"rfine_{side}"] = codes[0][0], codes[0][1]
        print(f"model: {side} path at code 0 {codes[0][0]:.1f} + {codes[0][1]:.1f} Ohm  "
              + "  ".join(f"{name} {found[name] * 1e12:.3f}" for name in fit.PATH_CAPS)
              + " pF  residual " + "  ".join(f"{value:.3f}" for value in residuals[-len(PATH_CODES):]), file=log)

    # One series resistor for both pins, as drawn
    parameters["rx"] = float(np.mean([item[0] for item in series]))
    parameters["cx"] = float(np.mean([item[1] for item in series]))
    print(f"model: series resistor {parameters['rx']:.1f} Ohm  {parameters['cx'] * 1e15:.1f} fF  "
          f"residual {max(item[2] for item in series):.2e}", file=log)
    return parameters, max(residuals)


def complex_column(table, name):
    return table[f"{name}real"] + 1j * table[f"{name}imag"]


def path_span(parameters, run):
    """R2 and its trim path at gain code 0, as the model sets them at the run's temperature and supply."""
    dt = run.temp - TRIM_TEMP
    law = (1 + parameters["gain_t1"] * dt + parameters["gain_t2"] * dt * dt
           + parameters["gain_v"] * (run.vdd - TRIM_VDD))
    return parameters["ratio0"] * law * (parameters["r1"] + parameters["rx"])


def path_check(parameters, raw, run):
    """Worst departure of the model's path pieces from the block's at the path codes, relative."""
    span = path_span(parameters, run)
    weights = [parameters[f"gw{bit}"] for bit in range(GAIN_BITS)]
    return max(fit.path_departure(parameters[f"rcoarse_{side}"], parameters[f"rfine_{side}"], span, weights,
                                  {code: (raw[f"coarse_{side}_{code}"], raw[f"fine_{side}_{code}"])
                                   for code in PATH_CODES})
               for side in PATH_SIDES)


def r2_check(parameters, core_ratio, run):
    """The model's R2, what ratio0 leaves beside the path, against the core's own R2, relative."""
    r2 = path_span(parameters, run) - parameters["rcoarse_out"] - parameters["rfine_out"]
    return r2 / (core_ratio * parameters["r1"]) - 1


def tester_runs(run, log):
    """Offsets against code, and gains at mid-scale, at the trim point and on the axes to the read points.

    At the trim point the gain is also read at code 0, which checks the gain
    word of the block run against the whole part.
    """
    middle = [NOMINAL_CODE + (1 << bit) for bit in range(BITS - 1)]
    codes = {TESTER_POINTS[0]: [0, NOMINAL_CODE - 1, NOMINAL_CODE, *middle, 127]}
    for point in TESTER_POINTS[1:]:
        codes[point] = [0, NOMINAL_CODE, 127]
    readings, gains = {}, {}
    with open_session(run, "dac", "recalsense model fit, offset against code and gain", log, shunt=True) as session:
        tester = Tester(session, log, "dac")
        for point, point_codes in codes.items():
            tester.condition(*point)
            readings[point] = {code: input_offset(tester.measure(code)) for code in point_codes}
            tester.apply(NOMINAL_CODE)
            if point == TESTER_POINTS[0]:
                bottom = tester.gain(0)
            gains[point] = tester.gain(GAIN_NOMINAL_CODE)
    return fit.trim_law(readings), gains, bottom


def ratio_spread():
    """Relative spread of R2a / R1b from the kit's res_high_po mismatch.

    R2a carries its trim path at mid-scale and R1b the series resistor, as
    the netlist generators in ip/ draw them. The tester's shunt readings hold
    VSP, so the gain it reads is R2a / R1b alone.
    """
    model, length = DIFFNET.UNIT.split(" l=")
    unit = fit.resistor(kit_width(model), float(length))
    width = kit_width(GAINTRIM.PIECE)
    coarse, fine = GAIN_NOMINAL_CODE >> 3, GAIN_NOMINAL_CODE & 7
    top = fit.series(*[unit] * DIFFNET.SERIES,
                     fit.resistor(width, GAINTRIM.BASE + GAINTRIM.COARSE * coarse),
                     fit.resistor(width, GAINTRIM.BASE + GAINTRIM.FINE * fine))
    string = fit.series(*[unit] * DIFFNET.LENGTH)
    bottom = fit.series(fit.parallel(*[string] * DIFFNET.STRINGS),
                        fit.parallel(*[fit.resistor(width, GAINTRIM.SERIES)] * RX_PIECES))
    return fit.ratio_sigma(top, bottom)


def piece_spread(step_ohms):
    """Mismatch of the longest gain-trim piece, one sigma, in steps of the word."""
    longest = GAINTRIM.BASE + GAINTRIM.COARSE * ((1 << GAIN_BITS // 2) - 1)
    ohms, variance = fit.resistor(kit_width(GAINTRIM.PIECE), longest)
    if not (isinstance(step_ohms, float) and math.isfinite(step_ohms) and step_ohms > 0):
        raise BenchError(f"gain step {step_ohms!r} Ohm is not a resistance")
    return math.sqrt(variance) / step_ohms


def kit_width(model):
    """Drawn width in um from a res_high_po model name, e.g. 1.41 from ..._1p41."""
    match = re.fullmatch(r"sky130_fd_pr__res_high_po_(\d+)p(\d+)", model.strip())
    if not match:
        raise BenchError(f"{model!r} is not a res_high_po model of fixed width")
    return float(f"{match[1]}.{match[2]}")


def front_figures(folder, log, label):
    bandwidths, at_1k, at_100k, spectra = [], [], [], []
    names = [f"closed_{index}" for index in range(1, len(LOOP_POINTS) + 1)]
    names += [f"closed_code_{code}" for code in END_CODES]
    for name in names:
        table = measure.read_table(folder / f"{name}.dat", ("closed",))
        bandwidths.append(measure.bandwidth(table["frequency"], table["closed"]))
    for index in range(1, len(NOISE_POINTS) + 1):
        table = measure.read_table(folder / f"noise_{index}.dat", ("inoise_spectrum",))
        spectra.append(table)
        at_1k.append(measure.value_at(table["frequency"], table["inoise_spectrum"], 1e3))
        at_100k.append(measure.value_at(table["frequency"], table["inoise_spectrum"], 100e3))
    middle = len(LOOP_POINTS)
    print(f"model: {label} bandwidth " + "  ".join(f"{value / 1e3:.1f}" for value in bandwidths[:middle])
          + " kHz, at gain codes " + " and ".join(str(code) for code in END_CODES) + " "
          + "  ".join(f"{value / 1e3:.1f}" for value in bandwidths[middle:]) + " kHz", file=log)
    return bandwidths, at_1k, at_100k, spectra


def transistor_front(run, log):
    folder = run.folder / "transistor"
    folder.mkdir(exist_ok=True)
    deck = folder / "front.sp"
    deck.write_text(front_deck("recalsense front end, transistors", (run.header, run.netlist, *run.levels), run.vdd))
    output = run_batch(folder, deck, "front.log")
    supply = measure.read_raw(output, ["idd"])["idd"]
    return (*front_figures(folder, log, "transistor"), supply)


def model_front(run, parameters, log):
    folder = run.folder / "model"
    folder.mkdir(exist_ok=True)
    card, cell = model_files(folder, parameters)
    deck = folder / "front.sp"
    deck.write_text(front_deck("recalsense front end, Verilog-A model", (card, cell), run.vdd))
    run_batch(folder, deck, "front.log", (f"osdi {OSDI}",))
    return (*front_figures(folder, log, "model"), card, cell)


# ---------------------------------------------------------------- trim yield

def read_draws(path=DRAWS):
    """Spreads of the offset draws, from the mismatch record."""
    try:
        record = tomllib.loads(Path(path).read_text())
        spreads = {
            "offset": float(record["offset"]["sigma"]),
            "drift": float(record["drift"]["sigma"]),
            "drift_curve": float(record["drift"]["curve"]),
            "vos_tc": float(record["drift"]["fraction"]),
            "step": float(record["step"]["sigma"]),
            "bits": [float(value) for value in record["step"]["bits"]],
        }
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as exc:
        raise BenchError(f"cannot read the draw spreads in {path}: {exc}") from None
    values = [*spreads["bits"], *(value for name, value in spreads.items() if name != "bits")]
    if len(spreads["bits"]) != BITS or not all(math.isfinite(value) for value in values):
        raise BenchError(f"{path} holds a wrong bit list or a value that is not finite")
    return spreads


def offset_draws(parameters, spreads, count=DRAW_COUNT, seed=DRAW_SEED):
    """Per-draw instance parameters: the random offset, its drift and the bit weights."""
    generator = np.random.default_rng(seed)
    draws = []
    for _ in range(count):
        scale = 1.0 + spreads["step"] * generator.standard_normal()
        draw = {"vos": spreads["offset"] * generator.standard_normal(),
                "vos_drift": spreads["drift"] * generator.standard_normal()}
        for bit in range(BITS):
            error = spreads["bits"][bit] * generator.standard_normal()
            draw[f"w{bit}"] = parameters[f"w{bit}"] * scale * (1.0 + error)
        draws.append(draw)
    return draws


def gain_draws(sigma, count=DRAW_COUNT, seed=GAIN_DRAW_SEED, tolerance=SHUNT_TOLERANCE):
    """Per-draw relative errors of the ratio (normal, sigma) and of the shunt (uniform within tolerance)."""
    for name, value in (("ratio spread", sigma), ("shunt tolerance", tolerance)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value < 0:
            raise BenchError(f"{name} {value!r} is not a finite spread")
    generator = np.random.default_rng(seed)
    return [{"ratio": sigma * generator.standard_normal(),
             "shunt": tolerance * generator.uniform(-1.0, 1.0)} for _ in range(count)]


def combined_yield_pct(worst_offsets, worst_gains, rejects, offset_limit, gain_limit):
    """Share of draws within both limits, in percent, each reject counting as a failed draw.

    worst_offsets and worst_gains hold the accepted draws' worst |offset| and
    worst |relative transimpedance error|, in the same order.
    """
    offsets = np.asarray(worst_offsets, float)
    gains = np.asarray(worst_gains, float)
    if offsets.shape != gains.shape or offsets.ndim != 1:
        raise BenchError(f"{offsets.size} offsets against {gains.size} gain errors")
    if isinstance(rejects, bool) or not isinstance(rejects, int) or rejects < 0:
        raise BenchError(f"the reject count {rejects!r} is not a count")
    values = np.concatenate([offsets, gains])
    if offsets.size + rejects == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise BenchError("the trimmed offsets or gain errors are missing, not finite or signed")
    passed = np.count_nonzero((offsets <= offset_limit) & (gains <= gain_limit))
    return 100.0 * float(passed) / (offsets.size + rejects)


def yield_pct(worst_offsets, rejects, limit):
    """Share of draws whose worst trimmed offset magnitude is within limit, in percent.

    worst_offsets holds the accepted draws, and every reject counts as a failed draw.
    """
    values = np.asarray(worst_offsets, float)
    if isinstance(rejects, bool) or not isinstance(rejects, int) or rejects < 0:
        raise BenchError(f"the reject count {rejects!r} is not a count")
    if values.size + rejects == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise BenchError("the trimmed offsets are missing, not finite or signed")
    return 100.0 * float(np.count_nonzero(values <= limit)) / (values.size + rejects)


def percentile_999(worst_offsets):
    values = np.asarray(worst_offsets, float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise BenchError("no accepted draw, or an offset that is not finite or signed")
    return float(np.percentile(values, 99.9))


def tester_noise(parameters, low=NOISE_LOW, high=NOISE_HIGH):
    """RMS noise of one trim reading at VOUT, from the fitted input noise."""
    try:
        white, corner, slope = (float(parameters[name]) for name in ("vn_white", "vn_corner", "vn_slope"))
    except (KeyError, TypeError, ValueError) as exc:
        raise BenchError(f"no fitted noise for the tester: {exc}") from None
    if not all(math.isfinite(value) and value > 0 for value in (white, corner, slope)):
        raise BenchError(f"fitted noise {white}, {corner}, {slope} is not finite and positive")
    frequency = np.logspace(math.log10(low), math.log10(high), 2001)
    power = white ** 2 * (1 + (corner / frequency) ** slope)
    return GAIN * math.sqrt(np.trapezoid(power, frequency))


def forced(tester, code, shunt_error, label, noise=None):
    """The forced currents and VOUT at each, across a shunt off its nominal by shunt_error.

    noise, if given, returns one reading's tester noise. The shunt source is
    set back to zero afterwards, so that measure() sees shorted inputs again.
    """
    tester.apply_gain(code)
    readings = []
    try:
        for current in FORCED:
            tester.session.alter("vshunt", current * SHUNT_OHMS * (1 + shunt_error))
            tester.session.op()
            readings.append(tester.session.value("v(vout)") + (noise() if noise else 0.0))
    finally:
        tester.session.alter("vshunt", 0.0)
    print(f"{label}: gain code {code:2d}  vout {readings[0]:.6f} V, {readings[1]:.6f} V", file=tester.log)
    return FORCED, tuple(readings)


def calibrate_ratio(folder, parameters, gain, log, tolerance=1e-7):
    """ratio0 that gives the model the transistors' gain at mid-scale, through its own loop gain."""
    card, cell = model_files(folder, parameters)
    deck = folder / "calibrate.sp"
    deck.write_text(deck_text("recalsense model, gain at mid-scale", card, cell, (), shunt=True))
    ratio = parameters["ratio0"]
    with open(folder / "calibrate.log", "w") as trace, Session(deck, (f"osdi {OSDI}",)) as session:
        tester = Tester(session, trace, "calibrate")
        tester.condition(TRIM_TEMP, TRIM_VDD)
        tester.apply(NOMINAL_CODE)
        for _ in range(4):
            session.command(f"alter n.xdut.ndut ratio0 = {ratio:.12g}")
            found = tester.gain(GAIN_NOMINAL_CODE)
            if abs(found / gain - 1) < tolerance:
                break
            ratio *= gain / found
        else:
            raise BenchError(f"the model's gain {found:.6f} does not settle on {gain:.6f}")
    print(f"model: ratio0 {parameters['ratio0']:.6f} from the gain, {ratio:.6f} through the model's loop",
          file=log)
    return ratio


def trim_draws(card, cell, parameters, spreads, ratio_sigma, log):
    folder = card.parent
    deck = folder / "trim.sp"
    deck.write_text(deck_text("recalsense trim yield on the Verilog-A model", card, cell, (), shunt=True))
    noise = tester_noise(parameters)
    generator = np.random.default_rng(NOISE_SEED)
    gain_generator = np.random.default_rng(GAIN_NOISE_SEED)
    worst, rejects = [], 0
    both = {"offsets": [], "gains": [], "offset_rejects": 0, "gain_rejects": 0}
    with open(folder / "trim.log", "w") as trace, Session(deck, (f"osdi {OSDI}",)) as session:
        tester = Tester(session, trace, "draw")

        def noisy(code):
            return tester.measure(code) + noise * generator.standard_normal()

        def noisy_check(code):
            return tester.check(code) + noise * generator.standard_normal()

        def reading_noise():
            return noise * gain_generator.standard_normal()

        # Offset against code of the nominal part, for the datasheet
        tester.condition(TRIM_TEMP, TRIM_VDD)
        transfer = [input_offset(tester.measure(code)) for code in range(1 << BITS)]
        np.savetxt(folder / "dac_codes.dat", np.column_stack([np.arange(1 << BITS), transfer]),
                   fmt=["%d", "%.9e"], header="code offset", comments=" ")
        session.command("destroy all")

        draws = zip(offset_draws(parameters, spreads), gain_draws(ratio_sigma))
        for number, (draw, part) in enumerate(draws):
            for name, value in draw.items():
                session.command(f"alter n.xdut.ndut {name} = {value:.12g}")
            session.command(f"alter n.xdut.ndut ratio0 = {parameters['ratio0'] * (1 + part['ratio']):.12g}")
            tester.apply_gain(GAIN_NOMINAL_CODE)
            tester.condition(TRIM_TEMP, TRIM_VDD)
            try:
                result = successive_approximation(noisy, noisy_check)
            except TrimReject as reject:
                rejects += 1
                both["offset_rejects"] += 1
                session.command("destroy all")
                print(f"draw {number}: vos {draw['vos'] * 1e3:+.4f} mV  rejected, {reject}", file=trace)
                continue

            # The read points judge the part itself, so they carry no tester noise
            offsets = []
            for point in READ_POINTS:
                tester.condition(*point)
                offsets.append(input_offset(tester.measure(result.code)))
            worst.append(max(abs(value) for value in offsets))
            session.command("destroy all")

            # Gain word on the module, after the offset
            tester.condition(TRIM_TEMP, TRIM_VDD)
            tester.apply(result.code)
            shunt = part["shunt"]
            try:
                trimmed = shunt_search(lambda code: forced(tester, code, shunt, "draw", reading_noise),
                                       SHUNT_OHMS, GAIN,
                                       lambda code: forced(tester, code, shunt, "check", reading_noise))
            except TrimReject as reject:
                both["gain_rejects"] += 1
                session.command("destroy all")
                print(f"draw {number}: ratio {part['ratio'] * 100:+.4f} %  shunt {shunt * 100:+.4f} %  "
                      f"gain rejected, {reject}", file=trace)
                continue

            offsets, errors = [], []
            for point in READ_POINTS:
                tester.condition(*point)
                offsets.append(input_offset(tester.measure(result.code)))
                ohms = transimpedance(*forced(tester, trimmed.code, shunt, "read"))
                errors.append(ohms / (GAIN * SHUNT_OHMS) - 1)
            both["offsets"].append(max(abs(value) for value in offsets))
            both["gains"].append(max(abs(value) for value in errors))

            # Each op leaves a plot behind, and ngspice slows as they pile up
            session.command("destroy all")
            print(f"draw {number}: vos {draw['vos'] * 1e3:+.4f} mV  code {result.code}  "
                  f"worst {worst[-1] * 1e3:.4f} mV  ratio {part['ratio'] * 100:+.4f} %  "
                  f"shunt {shunt * 100:+.4f} %  gain code {trimmed.code}  "
                  f"worst {both['offsets'][-1] * 1e3:.4f} mV, {both['gains'][-1] * 100:.4f} %", file=trace)
    print(f"model: {len(worst) + rejects} draws, {rejects} rejected, tester noise {noise * 1e6:.2f} uV rms "
          f"at VOUT, worst accepted offset {max(worst, default=math.nan) * 1e3:.4f} mV", file=log)
    print(f"model: with the gain word, {both['offset_rejects']} rejected by the offset trim and "
          f"{both['gain_rejects']} by the gain trim, worst accepted gain error "
          f"{max(both['gains'], default=math.nan) * 100:.4f} %", file=log)
    return worst, rejects, noise, both


# ---------------------------------------------------------------- main

def run_all(log):
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing (make model)")
    run = setup(LEVELS)
    spreads = read_draws()

    parameters, residual = amplifier_runs(run, log)
    core_ratio = parameters.pop("ratio")
    path, path_residual, path_readings = path_runs(run, log)
    parameters.update(path)
    word, word_drift_value = word_runs(run, log)
    weights = [word[f"gw{bit}"] for bit in range(GAIN_BITS)]
    parameters.update({f"gw{bit}": weight for bit, weight in enumerate(weights)})
    law, gains, bottom = tester_runs(run, log)
    parameters.update(law)
    parameters.update(fit.gain_law(gains, weights))
    mid_scale = gains[TESTER_POINTS[0]]
    predicted_bottom = mid_scale / (1 + fit.word_sum(weights, GAIN_NOMINAL_CODE))
    sigma = ratio_spread()
    piece = piece_spread(word["step_ohms"])
    transistor = transistor_front(run, log)
    bandwidths, t_1k, t_100k, spectra, supply = transistor
    worst_noise = int(np.argmax(t_100k))
    table = spectra[worst_noise]
    parameters.update(fit.fit_noise(table["frequency"], table["inoise_spectrum"]))
    parameters["idd"] = supply

    # The drift law, which the nominal part of the front-end runs does not feel
    parameters.update(drift_curve=spreads["drift_curve"], vos_tc=spreads["vos_tc"])

    # The ratio through the model's own loop gain, as the transistors read it at mid-scale
    folder = run.folder / "model"
    folder.mkdir(exist_ok=True)
    from_gain = parameters["ratio0"]
    parameters["ratio0"] = calibrate_ratio(folder, parameters, mid_scale, log)

    path_error = path_check(parameters, path_readings, run)
    r2_error = r2_check(parameters, core_ratio, run)

    m_bandwidths, m_1k, m_100k, _, card, cell = model_front(run, parameters, log)
    errors = [abs(model / transistor - 1) * 100 for model, transistor in zip(m_bandwidths, bandwidths)]
    middle = len(LOOP_POINTS)
    worst, rejects, noise, both = trim_draws(card, cell, parameters, spreads, sigma, log)
    gain_rejects = both["offset_rejects"] + both["gain_rejects"]

    figures = {
        "bw_error_pct": max(errors),
        "bw_error_end_codes_pct": max(errors[middle:]),
        "bw_model_khz": min(m_bandwidths[:middle]) / 1e3,
        "bw_transistor_khz": min(bandwidths[:middle]) / 1e3,
        "trim_yield_pct": yield_pct(worst, rejects, LIMIT),
        "trim_yield_tight_pct": yield_pct(worst, rejects, TIGHT_LIMIT),
        "trim_rejects": rejects,
        "trim_p999_mv": percentile_999(worst) * 1e3,
        "trim_worst_mv": max(worst) * 1e3,
        "trim_noise_uv": noise * 1e6,
        "gain_trim_yield_pct": combined_yield_pct(both["offsets"], both["gains"], gain_rejects, LIMIT, GAIN_LIMIT),
        "gain_trim_rejects": gain_rejects,
        "gain_error_p999_pct": percentile_999(both["gains"]) * 100,
        "gain_error_worst_pct": max(both["gains"]) * 100,
        "gain_offset_worst_mv": max(both["offsets"]) * 1e3,
        "vn_1k_model_nv": m_1k[worst_noise] * 1e9,
        "vn_1k_transistor_nv": t_1k[worst_noise] * 1e9,
        "vn_100k_model_nv": m_100k[worst_noise] * 1e9,
        "vn_100k_transistor_nv": t_100k[worst_noise] * 1e9,
        "fit_residual": residual,
        "gm1_us": parameters["gm1"] * 1e6,
        "gm1_slope_pct_per_v": parameters["gm1_slope"] * 100,
        "gm2_ms": parameters["gm2"] * 1e3,
        "ro1_mohm": parameters["ro1"] / 1e6,
        "ratio": core_ratio,
        "ratio0": parameters["ratio0"],
        "ratio0_loop_pct": (parameters["ratio0"] / from_gain - 1) * 100,
        "ratio_sigma_pct": sigma * 100,
        "gain_mid_scale": mid_scale,
        "gain_step_pct": parameters["gw0"] * 100,
        "gain_span_pct": fit.word_sum(weights, (1 << GAIN_BITS) - 1) * 100,
        "gain_word_error_lsb": word["word_error_lsb"],
        "gain_word_drift_pct": word_drift_value * 100,
        "gain_piece_sigma_lsb": piece,
        "gain_word_check_pct": (predicted_bottom / bottom - 1) * 100,
        "gain_t1_ppm_per_k": parameters["gain_t1"] * 1e6,
        "gain_t2_ppm_per_k2": parameters["gain_t2"] * 1e6,
        "gain_v_ppm_per_v": parameters["gain_v"] * 1e6,
        "r1_kohm": parameters["r1"] / 1e3,
        "cr2_pf": parameters["cr2"] * 1e12,
        "cin_pf": parameters["cin"] * 1e12,
        "cdiff_pf": parameters["cdiff"] * 1e12,
        "rx_ohm": parameters["rx"],
        "cx_ff": parameters["cx"] * 1e15,
        "rcoarse_out_ohm": parameters["rcoarse_out"],
        "rfine_out_ohm": parameters["rfine_out"],
        "cend_out_pf": parameters["cend_out"] * 1e12,
        "cmiddle_out_pf": parameters["cmiddle_out"] * 1e12,
        "cend_pin_out_pf": parameters["cend_pin_out"] * 1e12,
        "cmiddle_pin_out_pf": parameters["cmiddle_pin_out"] * 1e12,
        "cpin_out_pf": parameters["cpin_out"] * 1e12,
        "path_residual": path_residual,
        "path_code_error_pct": path_error * 100,
        "r2_error_pct": r2_error * 100,
        "step_mv": parameters["w0"] * 1e3,
        "msb_mv": parameters["w6"] * 1e3,
        "trim_cubic_per_v2": parameters["trim_cubic"],
        "dnl_model_lsb": fit.dnl_lsb([parameters[f"w{bit}"] for bit in range(BITS)]),
        "sys_offset_mv": parameters["sys"] * 1e3,
        "vn_white_nv": parameters["vn_white"] * 1e9,
        "vn_corner_khz": parameters["vn_corner"] / 1e3,
        "idd_ua": parameters["idd"] * 1e6,
    }
    return figures


def main():
    argparse.ArgumentParser(description="model fit, bandwidth comparison and trim yield").parse_args()
    try:
        figures = run_all(sys.stderr)
    except (BenchError, SessionError, TrimError, FitError, MeasureError, ValueError, OSError) as exc:
        print(f"model: failed: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
