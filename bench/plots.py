#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py   Datasheet plots from recorded runs
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from recalsense import measure                                         # noqa: E402
from recalsense.measure import MeasureError                            # noqa: E402
from recalsense.records import CONFIGS, read_dac_log, read_stamp, read_trim_log, spec_rows  # noqa: E402
from recalsense.tester import TRIM_TEMP, TRIM_VDD                      # noqa: E402
from recalsense.trim import CODE_MAX, NOMINAL_CODE                     # noqa: E402

SIGNOFF  = ROOT / "build" / "signoff" / "recalsense" / "spec"
MISMATCH = ROOT / "build" / "mismatch" / "spec"
FIGURES  = ROOT / "doc" / "figures"
SAMPLES  = 300

# Output files of the loop and noise decks by shunt common mode
LOOP_POINTS  = ((1, "VSP = 0.35 V"), (3, "VSP = 1.65 V"), (5, "VSP = VDD = 3.3 V"))
NOISE_POINTS = ((1, "VSP = 0.35 V"), (2, "VSP = 1.65 V"), (3, "VSP = VDD = 3.3 V"))
SWING_POINTS = ((1, "VDD = 3.0 V"), (3, "VDD = 3.6 V"))
GAIN_CORNERS = ("tt", "ss", "ff", "ff_lv", "ss_cold_lv_rclow")
GAIN_CODES   = 64
LOOP_SPAN    = (1e3, 100e6)
NOISE_SPAN   = (100.0, 1e6)

TEMPERATURES = (-40, 85)
SUPPLIES     = (3.0, 3.6)

SIZE   = (6.4, 4.2)
DPI    = 100
STYLES = ("-", "--", ":")
CORE   = "core extracted with capacitance only, bias, trim DAC and gain trim from schematic"


# ---------------------------------------------------------------- limits

def limit(row, paths=CONFIGS):
    """Upper limit of a [[spec]] row of the configurations."""
    spec = spec_rows(paths).get(row)
    if spec is None:
        raise MeasureError(f"no row {row} in {', '.join(str(path) for path in paths)}")
    if "max" not in spec:
        raise MeasureError(f"row {row} has no upper limit")
    return float(spec["max"])


# ---------------------------------------------------------------- sweeps

def read_sweep(path, column, span):
    """Frequency and one positive column of a wrdata file that covers span."""
    table = measure.read_table(path, ["frequency", column])
    frequency, value = table["frequency"], table[column]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: the frequency does not rise from line to line")
    if frequency[0] > span[0] * (1 + 1e-6) or frequency[-1] < span[1] * (1 - 1e-6):
        raise MeasureError(f"{path} does not cover {span[0]:g} Hz to {span[1]:g} Hz")
    if np.any(value <= 0):
        raise MeasureError(f"{path}: {column} is not positive throughout")
    return frequency, value


def read_loop(folder):
    """Frequency and |VOUT/Vdiff| (V/V) by common-mode label."""
    return {label: read_sweep(Path(folder) / f"loop_{point}_c.dat", "closed", LOOP_SPAN)
            for point, label in LOOP_POINTS}


def read_noise(folder):
    """Frequency and input-referred noise (V/rtHz) by common-mode label."""
    return {label: read_sweep(Path(folder) / f"noise_{point}.dat", "inoise_spectrum", NOISE_SPAN)
            for point, label in NOISE_POINTS}


def read_swing(folder):
    """VSP - VSN and VOUT (V) of the swing deck's runs at VSN = 0.3 V, by supply label."""
    curves = {}
    for point, label in SWING_POINTS:
        table = measure.read_table(Path(folder) / f"swing_{point}.dat", ["v(vdd)", "v(sp)", "v(sn)", "v(ref)", "v(out)"])
        shunt = table["v(sp)"] - table["v(sn)"]
        if shunt.size < 10 or not np.all(np.diff(shunt) >= -1e-6) or shunt[-1] < 0.1:
            raise MeasureError(f"swing_{point}.dat does not ramp the shunt voltage past 100 mV")
        curves[label] = (shunt, table["v(ref)"], table["v(out)"])
    return curves


# ---------------------------------------------------------------- trim

def read_gain_codes(folder, corners=GAIN_CORNERS):
    """Gain change against GTRIM code in percent of mid-scale, each corner, mean of the two halves."""
    curves = {}
    for corner in corners:
        table = measure.read_table(Path(folder) / corner / "gainstep.dat", ["v-sweep", "rp", "rn"])
        codes = np.rint(table["v-sweep"])
        if not np.array_equal(codes, np.arange(GAIN_CODES)):
            raise MeasureError(f"gain codes at {corner} are not 0 to {GAIN_CODES - 1} in order")
        resistance = (table["rp"] + table["rn"]) / 2
        if not np.all(np.isfinite(resistance)) or np.any(resistance <= 0):
            raise MeasureError(f"R2 against the code at {corner} is not positive and finite")
        curves[corner] = (codes, (resistance / resistance[GAIN_CODES // 2] - 1) * 100)
    return curves


def trim_log_path(folder, temp, vdd, sample):
    return Path(folder) / f"tt_temp_{temp}_vdd_{vdd:.1f}_sample_{sample}" / "command.log"


def read_trim(folder, samples):
    """Trimmed input offsets (mV), one row per sample at -40, 27 and 85 C, by VDD."""
    record = {vdd: np.empty((samples, 3)) for vdd in SUPPLIES}
    for sample in range(1, samples + 1):
        logs = {(temp, vdd): read_trim_log(trim_log_path(folder, temp, vdd, sample))
                for temp in TEMPERATURES for vdd in SUPPLIES}

        # The four runs of a sample must repeat one trim, or a line would join
        # two different parts.
        trims = {(log.code, log.trimmed) for log in logs.values()}
        if len(trims) != 1:
            raise MeasureError(f"sample {sample}: the trim at {TRIM_TEMP:g} C differs between its runs")

        for vdd in SUPPLIES:
            cold, hot = logs[(TEMPERATURES[0], vdd)], logs[(TEMPERATURES[1], vdd)]
            record[vdd][sample - 1] = np.array((cold.at_point, cold.trimmed, hot.at_point)) * 1e3
    return record


# ---------------------------------------------------------------- DAC

def read_dac(folder, samples):
    """Measured offsets (mV) of every sample, by code."""
    record = []
    for sample in range(1, samples + 1):
        offsets = read_dac_log(Path(folder) / f"tt_sample_{sample}" / "run.log")
        record.append({code: value * 1e3 for code, value in offsets.items()})
    return record


def read_model_transfer(path):
    """The model's offset (mV) at every code, as the model bench wrote it."""
    table = measure.read_table(path, ["code", "offset"])
    if not np.array_equal(table["code"], np.arange(CODE_MAX + 1)):
        raise MeasureError(f"{path} does not hold codes 0 to {CODE_MAX} in order")
    transfer = table["offset"] * 1e3
    if not transfer[-1] > transfer[0]:
        raise MeasureError(f"{path}: the offset does not rise with the code")
    return transfer


def dnl(transfer):
    """DNL (LSB) of codes 1 to 127, the LSB from the end codes."""
    transfer = np.asarray(transfer, float)
    step = (transfer[-1] - transfer[0]) / (transfer.size - 1)
    if not step > 0:
        raise MeasureError("the offset does not rise with the code")
    return np.diff(transfer) / step - 1


def carry_dnl(offsets):
    """DNL (LSB) of the measured 63 to 64 step."""
    step = (offsets[CODE_MAX] - offsets[0]) / CODE_MAX
    if not step > 0:
        raise MeasureError("the offset does not rise with the code")
    return (offsets[NOMINAL_CODE] - offsets[NOMINAL_CODE - 1]) / step - 1


# ---------------------------------------------------------------- figures

def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def save(figure, path, source):
    figure.text(0.995, 0.005, source, fontsize=5, color="0.4", ha="right", va="bottom", wrap=True)
    figure.savefig(path, dpi=DPI, metadata={"Comment": f"Generated by bench/plots.py from {source}"})
    plt.close(figure)


def plot_loop(curves, path, source):
    figure, axes = plt.subplots(figsize=SIZE)
    for index, (label, (frequency, gain)) in enumerate(curves.items()):
        decibels = 20 * np.log10(gain)
        corner = measure.bandwidth(frequency, gain)
        axes.semilogx(frequency, decibels, color=f"C{index}", linestyle=STYLES[index],
                      label=f"{label}, -3 dB at {corner / 1e3:.0f} kHz")
        axes.plot(corner, decibels[0] - 3, "o", color=f"C{index}", markersize=5)
    axes.set_xlim(*LOOP_SPAN)
    axes.set_ylim(-70, 35)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|VOUT / (VSP - VSN)| (dB)")
    axes.set_title("Closed-loop gain, dots at 3 dB below the 1 kHz gain", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    save(figure, path, source)


def plot_noise(curves, path, source):
    figure, axes = plt.subplots(figsize=SIZE)
    for index, (label, (frequency, density)) in enumerate(curves.items()):
        axes.loglog(frequency, density * 1e9, linestyle=STYLES[index], label=label)
    at_100k, at_1k = limit("noise_100k"), limit("noise_1k")
    axes.plot(100e3, at_100k, "v", color="black", label=f"noise_100k limit, {at_100k:g} nV/√Hz")
    axes.plot(1e3, at_1k, "v", color="black", markerfacecolor="none",
              label=f"noise_1k limit (stretch), {at_1k:g} nV/√Hz")
    axes.set_xlim(*NOISE_SPAN)
    axes.set_ylim(10, 300)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (nV/√Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    save(figure, path, source)


def plot_swing(curves, path, source):
    figure, axes = plt.subplots(figsize=SIZE)
    for index, (label, (shunt, reference, output)) in enumerate(curves.items()):
        axes.plot(shunt * 1e3, output, color=f"C{index}", linestyle=STYLES[index], label=label)
    shunt, reference, _ = next(iter(curves.values()))
    axes.plot(shunt * 1e3, 20 * shunt + reference, color="0.5", linewidth=0.8, label="20·(VSP − VSN) + VREF")
    axes.axhspan(0.5, 2.5, color="0.9", zorder=0, label="specified output range")
    axes.set_xlim(0, shunt[-1] * 1e3)
    axes.set_ylim(0, 4)
    axes.set_xlabel("VSP − VSN (mV)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("Output swing, VSN = 0.3 V, 20 pF ‖ 10 kΩ", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    save(figure, path, source)


def plot_gain_codes(curves, path, source):
    figure, axes = plt.subplots(figsize=SIZE)
    for index, (corner, (codes, change)) in enumerate(curves.items()):
        axes.plot(codes, change, color=f"C{index}", linestyle=STYLES[index % len(STYLES)], label=corner)
    axes.axhspan(-1, 1, color="0.9", zorder=0, label="gain_trim_span, ±1 %")
    axes.set_xlim(0, GAIN_CODES - 1)
    axes.set_xlabel("GTRIM code")
    axes.set_ylabel("Gain change from code 32 (%)")
    axes.set_title("Gain against the gain-trim code, R2 with its trim path, each path at 7 µA", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    save(figure, path, source)


def plot_trim(record, path, source):
    loose, tight = limit("offset_trimmed"), limit("offset_trimmed_tight")
    temperatures = [TEMPERATURES[0], TRIM_TEMP, TEMPERATURES[1]]
    worst = max(np.max(np.abs(offsets)) for offsets in record.values())
    figure, panels = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axes, (vdd, offsets) in zip(panels, record.items()):
        axes.plot(temperatures, offsets.T, color="C0", linewidth=0.4, alpha=0.25)
        for sign in (1, -1):
            axes.axhline(sign * loose, color="C3", linewidth=1,
                         label=f"offset_trimmed ±{loose:g} mV" if sign > 0 else None)
            axes.axhline(sign * tight, color="C1", linewidth=1, linestyle="--",
                         label=f"offset_trimmed_tight ±{tight:g} mV" if sign > 0 else None)
        axes.set_title(f"VDD = {vdd:.1f} V at {TEMPERATURES[0]} and {TEMPERATURES[1]} °C", fontsize=9)
        axes.set_xticks(temperatures)
        axes.set_xlabel(f"Temperature (°C), {TRIM_TEMP:g} °C at {TRIM_VDD:g} V")
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("Trimmed input offset (mV)")
    panels[0].set_ylim(-1.25 * max(loose, worst), 1.25 * max(loose, worst))
    panels[0].legend(loc="lower left", fontsize=7)
    count = len(next(iter(record.values())))
    figure.suptitle(f"{count} mismatch samples at tt, one trim at {TRIM_TEMP:g} °C and {TRIM_VDD:g} V",
                    fontsize=10)
    figure.tight_layout()
    save(figure, path, source)


def plot_dac(samples, transfer, path, source):
    codes = np.arange(CODE_MAX + 1)
    bound = limit("dac_dnl")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1.3]})
    measured = sorted(samples[0])
    for index, code in enumerate(measured):
        upper.plot([code] * len(samples), [offsets[code] for offsets in samples], ".", color="C1",
                   markersize=2, alpha=0.3, label=f"transistors, {len(samples)} samples" if index == 0 else None)
    upper.plot(codes, transfer, color="C0", linewidth=1.2, label="Verilog-A model, nominal part")
    upper.set_ylabel("Input offset (mV)")
    upper.set_title("Offset against trim code at 27 °C and 3.3 V", fontsize=9)
    upper.grid(True, linewidth=0.3)
    upper.legend(loc="upper left", fontsize=7)

    model_dnl = dnl(transfer)
    carry = [carry_dnl(offsets) for offsets in samples]
    lower.plot(codes[1:], model_dnl, color="C0", linewidth=0.8, label="model")
    lower.plot([NOMINAL_CODE] * len(samples), carry, ".", color="C1", markersize=3, alpha=0.5,
               label="63 to 64, transistors")
    for sign in (1, -1):
        lower.axhline(sign * bound, color="C3", linewidth=1,
                      label=f"dac_dnl ±{bound:g} LSB" if sign > 0 else None)
    span = 1.15 * max(bound, np.max(np.abs(model_dnl)), np.max(np.abs(carry)))
    lower.set_xlim(-2, CODE_MAX + 2)
    lower.set_ylim(-span, span)
    lower.set_xlabel("Trim code")
    lower.set_ylabel("DNL (LSB)")
    lower.grid(True, linewidth=0.3)
    lower.legend(loc="lower left", fontsize=7, ncol=3)
    figure.tight_layout()
    save(figure, path, source)


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from recorded runs")
    parser.add_argument("--loop", default=SIGNOFF / "loop" / "tt", help="loop bench folder at tt")
    parser.add_argument("--noise", default=SIGNOFF / "noise" / "tt", help="noise bench folder at tt")
    parser.add_argument("--swing", default=SIGNOFF / "swing" / "tt", help="swing bench folder at tt")
    parser.add_argument("--gainstep", default=SIGNOFF / "gainstep", help="gainstep bench folder, one folder a corner")
    parser.add_argument("--only", choices=("signoff", "mismatch"),
                        help="only the figures of the sign-off run, or of the mismatch record")
    parser.add_argument("--trim", default=MISMATCH / "trim", help="trim folder of the mismatch run")
    parser.add_argument("--dac", default=MISMATCH / "dac", help="dac folder of the mismatch run")
    parser.add_argument("--model", default=SIGNOFF / "model" / "tt" / "model" / "dac_codes.dat",
                        help="the model bench's offset against code at tt")
    parser.add_argument("--signoff-commit", default=SIGNOFF.parent.parent / "recalsense.commit",
                        help="the commit of the sign-off run, as make signoff wrote it")
    parser.add_argument("--mismatch-commit", default=MISMATCH.parent.parent / "mismatch.commit",
                        help="the commit of the mismatch run, as make mismatch wrote it")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples, numbered from 1")
    parser.add_argument("--out", default=FIGURES, help="folder for the PNG files")
    args = parser.parse_args(argv)
    if args.samples < 1:
        parser.error("--samples must be 1 or more")

    # Every input is read before the first figure is written, so a bad record
    # leaves the previous figures in place.
    signoff_part, mismatch_part = args.only in (None, "signoff"), args.only in (None, "mismatch")
    try:
        signoff = f"signoff run signoff/recalsense.toml at {read_stamp(args.signoff_commit)}, tt, {CORE}"
        if signoff_part:
            loop = read_loop(args.loop)
            noise = read_noise(args.noise)
            swing = read_swing(args.swing)
            gain_codes = read_gain_codes(args.gainstep)
        if mismatch_part:
            trim = read_trim(args.trim, args.samples)
            dac = read_dac(args.dac, args.samples)
            transfer = read_model_transfer(args.model)
            mismatch = f"make mismatch at {read_stamp(args.mismatch_commit)}, {args.samples} samples at tt, {CORE}"

        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        if signoff_part:
            plot_loop(loop, out / "closed_loop_gain.png", f"{shown(args.loop)} ({signoff})")
            plot_noise(noise, out / "input_noise.png", f"{shown(args.noise)} ({signoff})")
            plot_swing(swing, out / "output_swing.png", f"{shown(args.swing)} ({signoff})")
            plot_gain_codes(gain_codes, out / "gain_code.png",
                            f"{shown(args.gainstep)} (signoff run signoff/recalsense.toml at "
                            f"{read_stamp(args.signoff_commit)}, gain-trim block from schematic)")
        if mismatch_part:
            plot_trim(trim, out / "offset_temperature.png", f"{shown(args.trim)} ({mismatch})")
            plot_dac(dac, transfer, out / "dac_offset.png",
                     f"{shown(args.dac)} ({mismatch}) and {shown(args.model)} ({signoff}, bench model)")
    except (MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
