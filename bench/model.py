#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py   Model fit, bandwidth comparison and trim yield
# ----------------------------------------------------------------------------

import argparse
import math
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
from recalsense.trim import (BITS, GAIN, GAIN_BITS, GAIN_NOMINAL_CODE, NOMINAL_CODE,  # noqa: E402
                             TrimError, TrimReject, input_offset, successive_approximation)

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

LOAD_R = 10e3
LOAD_C = 20e-12
SHUNT  = 0.05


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
    """Closed-loop gain, noise and supply current of the front end at code 64."""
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
    lines += ["alter VSP dc = 1.65",
              "op",
              f"let idd = 0 - vdd#branch - v(out) / {LOAD_R:g}",
              'echo "raw idd $&idd"',
              ".endc", ".end"]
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
                    "ndut VDD VSS VSP VSN VREF VOUT EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 recalsense_va\n"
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


def dac_runs(run, log):
    """Input-referred offsets against code at the trim point and the read points' extremes."""
    middle = [NOMINAL_CODE + (1 << bit) for bit in range(BITS - 1)]
    codes = {(TRIM_TEMP, TRIM_VDD): [0, NOMINAL_CODE - 1, NOMINAL_CODE, *middle, 127]}
    for point in ((-40.0, TRIM_VDD), (85.0, TRIM_VDD), (TRIM_TEMP, 3.0), (TRIM_TEMP, 3.6)):
        codes[point] = [0, NOMINAL_CODE, 127]
    readings = {}
    with open_session(run, "dac", "recalsense model fit, offset against code", log) as session:
        tester = Tester(session, log, "dac")
        for point, point_codes in codes.items():
            tester.condition(*point)
            readings[point] = {code: input_offset(tester.measure(code)) for code in point_codes}
    return fit.trim_law(readings)


def front_figures(folder, log, label):
    bandwidths, at_1k, at_100k, spectra = [], [], [], []
    for index in range(1, len(LOOP_POINTS) + 1):
        table = measure.read_table(folder / f"closed_{index}.dat", ("closed",))
        bandwidths.append(measure.bandwidth(table["frequency"], table["closed"]))
    for index in range(1, len(NOISE_POINTS) + 1):
        table = measure.read_table(folder / f"noise_{index}.dat", ("inoise_spectrum",))
        spectra.append(table)
        at_1k.append(measure.value_at(table["frequency"], table["inoise_spectrum"], 1e3))
        at_100k.append(measure.value_at(table["frequency"], table["inoise_spectrum"], 100e3))
    print(f"model: {label} bandwidth " + "  ".join(f"{value / 1e3:.1f}" for value in bandwidths) + " kHz", file=log)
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


def trim_draws(card, cell, parameters, spreads, log):
    folder = card.parent
    deck = folder / "trim.sp"
    deck.write_text(deck_text("recalsense trim yield on the Verilog-A model", card, cell, ()))
    noise = tester_noise(parameters)
    generator = np.random.default_rng(NOISE_SEED)
    worst, rejects = [], 0
    with open(folder / "trim.log", "w") as trace, Session(deck, (f"osdi {OSDI}",)) as session:
        tester = Tester(session, trace, "draw")

        def noisy(code):
            return tester.measure(code) + noise * generator.standard_normal()

        def noisy_check(code):
            return tester.check(code) + noise * generator.standard_normal()

        # Offset against code of the nominal part, for the datasheet
        tester.condition(TRIM_TEMP, TRIM_VDD)
        transfer = [input_offset(tester.measure(code)) for code in range(1 << BITS)]
        np.savetxt(folder / "dac_codes.dat", np.column_stack([np.arange(1 << BITS), transfer]),
                   fmt=["%d", "%.9e"], header="code offset", comments=" ")
        session.command("destroy all")

        for number, draw in enumerate(offset_draws(parameters, spreads)):
            for name, value in draw.items():
                session.command(f"alter n.xdut.ndut {name} = {value:.12g}")
            tester.condition(TRIM_TEMP, TRIM_VDD)
            try:
                result = successive_approximation(noisy, noisy_check)
            except TrimReject as reject:
                rejects += 1
                session.command("destroy all")
                print(f"draw {number}: vos {draw['vos'] * 1e3:+.4f} mV  rejected, {reject}", file=trace)
                continue

            # The read points judge the part itself, so they carry no tester noise
            offsets = []
            for point in READ_POINTS:
                tester.condition(*point)
                offsets.append(input_offset(tester.measure(result.code)))
            worst.append(max(abs(value) for value in offsets))

            # Each op leaves a plot behind, and ngspice slows as they pile up
            session.command("destroy all")
            print(f"draw {number}: vos {draw['vos'] * 1e3:+.4f} mV  code {result.code}  "
                  f"worst {worst[-1] * 1e3:.4f} mV", file=trace)
    print(f"model: {len(worst) + rejects} draws, {rejects} rejected, tester noise {noise * 1e6:.2f} uV rms "
          f"at VOUT, worst accepted offset {max(worst, default=math.nan) * 1e3:.4f} mV", file=log)
    return worst, rejects, noise


# ---------------------------------------------------------------- main

def run_all(log):
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing (make model)")
    run = setup(LEVELS)
    spreads = read_draws()

    parameters, residual = amplifier_runs(run, log)
    parameters.update(dac_runs(run, log))
    transistor = transistor_front(run, log)
    bandwidths, t_1k, t_100k, spectra, supply = transistor
    worst_noise = int(np.argmax(t_100k))
    table = spectra[worst_noise]
    parameters.update(fit.fit_noise(table["frequency"], table["inoise_spectrum"]))
    parameters["idd"] = supply

    # The drift law, which the nominal part of the front-end runs does not feel
    parameters.update(drift_curve=spreads["drift_curve"], vos_tc=spreads["vos_tc"])

    m_bandwidths, m_1k, m_100k, _, card, cell = model_front(run, parameters, log)
    errors = [abs(model / transistor - 1) * 100 for model, transistor in zip(m_bandwidths, bandwidths)]
    worst, rejects, noise = trim_draws(card, cell, parameters, spreads, log)

    figures = {
        "bw_error_pct": max(errors),
        "bw_model_khz": min(m_bandwidths) / 1e3,
        "bw_transistor_khz": min(bandwidths) / 1e3,
        "trim_yield_pct": yield_pct(worst, rejects, LIMIT),
        "trim_yield_tight_pct": yield_pct(worst, rejects, TIGHT_LIMIT),
        "trim_rejects": rejects,
        "trim_p999_mv": percentile_999(worst) * 1e3,
        "trim_worst_mv": max(worst) * 1e3,
        "trim_noise_uv": noise * 1e6,
        "vn_1k_model_nv": m_1k[worst_noise] * 1e9,
        "vn_1k_transistor_nv": t_1k[worst_noise] * 1e9,
        "vn_100k_model_nv": m_100k[worst_noise] * 1e9,
        "vn_100k_transistor_nv": t_100k[worst_noise] * 1e9,
        "fit_residual": residual,
        "gm1_us": parameters["gm1"] * 1e6,
        "gm1_slope_pct_per_v": parameters["gm1_slope"] * 100,
        "gm2_ms": parameters["gm2"] * 1e3,
        "ro1_mohm": parameters["ro1"] / 1e6,
        "ratio": parameters["ratio"],
        "r1_kohm": parameters["r1"] / 1e3,
        "cr2_pf": parameters["cr2"] * 1e12,
        "cin_pf": parameters["cin"] * 1e12,
        "cdiff_pf": parameters["cdiff"] * 1e12,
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
