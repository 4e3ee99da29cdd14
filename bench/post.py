#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post.py   Figures of the benches from their raw results
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from recalsense import measure  # noqa: E402
from recalsense.measure import MeasureError  # noqa: E402

LOAD = 10e3
GAIN = 20.0


def folder():
    place = os.environ.get("SIGNOFF_DIR")
    if not place:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(place)


def log_text(place):
    try:
        return (place / "run.log").read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the deck's log: {error}") from None


def say(name, value):
    print(f"{name} = {value:.6g}")


# ---------------------------------------------------------------- benches

def function(place):
    raw = measure.read_raw(log_text(place), ["in1", "out1", "in2", "out2"])
    say("gain", measure.two_point_gain(raw["in1"], raw["out1"], raw["in2"], raw["out2"]))


def transfer(place):
    keys = [f"{side}_{part}" for side in ("low", "mid", "top") for part in ("in1", "out1", "in2", "out2")]
    raw = measure.read_raw(log_text(place), keys)
    points = [tuple(raw[f"{side}_{part}"] for part in ("in1", "out1", "in2", "out2")) for side in ("low", "mid", "top")]
    say("gain_error_pct", measure.gain_error_pct(points, GAIN))


# Common modes written by the ota_ac, noise and loop decks, one file each.
# The noise deck repeats its three at each trim code, in this order.
OTA_POINTS, NOISE_POINTS, LOOP_POINTS = 5, 3, 5
# (TRIM, GTRIM) pairs; the first is the part at mid-scale
NOISE_CODES = ((64, 32), (0, 32), (127, 32), (64, 0), (64, 63))
LOOP_CODES = (32, 0, 63)


def ota_ac(place):
    crossings, products, gains = [], [], []
    for point in range(1, OTA_POINTS + 1):
        table = measure.read_table(place / f"ota_{point}.dat")
        crossings.append(measure.unity_gain(table["frequency"], table["mag"]))
        products.append(measure.gain_bandwidth(table["frequency"], table["mag"], 600e3))
        gains.append(20 * math.log10(table["mag"][0]))
    spread = measure.variation_pct(products)
    say("ugf_variation_pct", max(measure.variation_pct(crossings), spread))
    say("gm1_spread_pct", spread)
    say("ugf_min_mhz", min(crossings) / 1e6)
    say("gbw_min_mhz", min(products) / 1e6)
    say("gain_db", min(gains))


def noise(place):
    """Worst over the trim codes and common modes, and mid-scale alone."""
    spectra = {}
    for index, code in enumerate(NOISE_CODES):
        for point in range(1, NOISE_POINTS + 1):
            table = measure.read_table(place / f"noise_{index * NOISE_POINTS + point}.dat", ["inoise_spectrum"])
            spectra[code, point] = table
    at_100k = {key: measure.value_at(table["frequency"], table["inoise_spectrum"], 100e3) for key, table in spectra.items()}
    at_1k = {key: measure.value_at(table["frequency"], table["inoise_spectrum"], 1e3) for key, table in spectra.items()}
    say("vn_100k_nv", max(at_100k.values()) * 1e9)
    say("vn_1k_nv", max(at_1k.values()) * 1e9)
    say("vn_100k_64_nv", max(value for (code, _), value in at_100k.items() if code == NOISE_CODES[0]) * 1e9)
    say("vn_1k_64_nv", max(value for (code, _), value in at_1k.items() if code == NOISE_CODES[0]) * 1e9)


def dac(place):
    codes = [0, 127, 63, 64, 1, 2, 4, 8, 16, 32]
    raw = measure.read_raw(log_text(place), [f"offset_{code}" for code in codes])
    offsets = {code: raw[f"offset_{code}"] * 1e3 for code in codes}
    span, step, dnl = measure.dac_figures(offsets)
    say("span_mv", span)
    say("step_mv", step)
    say("dnl_max_lsb", dnl)


# Nominal trim unit, and the converter transient's EN edge
UNIT_CURRENT = 52e-9
EN_RISE = 1e-6


def dacconv(place):
    raw = measure.read_raw(log_text(place), ["dfold_0", "dfold_127", "dfold_63", "dfold_64",
                                             "ifold_low", "ifold_high", "idd", "idd_off"])
    unit = (raw["dfold_127"] - raw["dfold_0"]) / 254
    if not 0.6 * UNIT_CURRENT < unit < 1.4 * UNIT_CURRENT:
        raise MeasureError(f"unit current {unit * 1e9:.1f} nA is more than 40 % from 52 nA")
    ac = measure.read_table(place / "dacconv_ac.dat")
    closed = ac["hre"] + 1j * ac["him"]
    loop_gain = closed / (1 - closed)
    crossover, margin, _ = measure.loop_margins(ac["frequency"], loop_gain.real, loop_gain.imag)
    tran = measure.read_table(place / "dacconv_tran.dat")
    settle = measure.current_settle(tran["time"], tran["ifp"], EN_RISE, 100 * unit)
    say("iu_na", unit * 1e9)
    say("ifold_shift_pct", 100 * (raw["ifold_high"] / raw["ifold_low"] - 1))
    say("dnl_carry_lsb", (raw["dfold_64"] - raw["dfold_63"]) / (2 * unit) - 1)
    say("idd_ua", raw["idd"] * 1e6)
    say("idd_off_ua", raw["idd_off"] * 1e6)
    say("conv_ugf_mhz", crossover / 1e6)
    say("conv_dc_gain_db", 20 * math.log10(abs(loop_gain[0])))
    say("conv_pm_deg", margin)
    say("conv_settle_us", settle * 1e6)


def loop(place):
    """Worst over the GTRIM codes; the spread over common mode within each code."""
    bands, margins, gains = {}, {}, {}
    for index, code in enumerate(LOOP_CODES):
        for point in range(1, LOOP_POINTS + 1):
            number = index * LOOP_POINTS + point
            voltage = measure.read_table(place / f"loop_{number}_v.dat")
            current = measure.read_table(place / f"loop_{number}_i.dat")
            closed = measure.read_table(place / f"loop_{number}_c.dat")
            loop_gain = measure.middlebrook(voltage["tvre"] + 1j * voltage["tvim"], current["tire"] + 1j * current["tiim"])
            _, margin, gain_margin = measure.loop_margins(voltage["frequency"], loop_gain.real, loop_gain.imag)
            bands.setdefault(code, []).append(measure.bandwidth(closed["frequency"], closed["closed"]))
            margins.setdefault(code, []).append(margin)
            gains.setdefault(code, []).append(gain_margin)
    say("bw_khz", min(min(values) for values in bands.values()) / 1e3)
    say("bw_spread_pct", max(measure.variation_pct(values) for values in bands.values()))
    say("pm_deg", min(min(values) for values in margins.values()))
    say("gm_db", min(min(values) for values in gains.values()))
    for code in LOOP_CODES:
        say(f"bw_{code}_khz", min(bands[code]) / 1e3)
        say(f"pm_{code}_deg", min(margins[code]))


def idle(place):
    table = measure.window(measure.read_table(place / "idle.dat"), 40e-6, 60e-6)
    say("idd_ua", measure.idle_current(table["time"], table["supply"], table["v(out)"], LOAD) * 1e6)


# Start-up deck: three shunt common modes (VSN 0.3 V, VSP 1.65 V, VSP = VDD),
# each with a long run from a 1 us supply ramp, a short run with the pins
# ramping with the supply, and 1 ms ramps with the pins before and ramping.
# The long run steps the supply at the top common mode only.
# Each window ends before the next event, and the start-up devices are read
# where every run has settled.
COMMON_MODES = {1: "low", 2: "mid", 3: "top"}
FAST_START, RAMPED_STOP = 2e-6, 60e-6
FAST_STOPS = {1: 240e-6, 2: 240e-6, 3: 420e-6}
SLOW_START, SLOW_STOP = 1001e-6, 1100e-6
POWER_UP = (0.0, 58e-6)
WAKE_EDGE, WAKE_WINDOW = 120.01e-6, (119e-6, 178e-6)
PULSE_EDGE, PULSE_WINDOW = 180e-6, (179e-6, 238e-6)
SUPPLY_STEPS = ((300e-6, (299e-6, 358e-6)), (360e-6, (359e-6, 418e-6)))
SUPPLY_STEP_POINT = 3
FAST_SETTLED, SLOW_SETTLED = (40e-6, 58e-6), (1080e-6, SLOW_STOP)
START_UP_DEVICES = ("bias", "tail", "kick")


def require_end(table, stop, what):
    """A transient cut short is a missing result: its record must reach stop."""
    if table["time"][-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the {what} ends at {table['time'][-1] * 1e6:.4g} us, before {stop * 1e6:g} us")


def settle_or_span(name, table, start, target):
    """Settling time of VOUT, or the window's length after start if it never settles.

    The caller has checked that the record reaches its planned end, so a
    VOUT that sits at a wrong value or keeps moving is a measured failure,
    reported as the lower bound that the window gives, not a missing figure.
    """
    try:
        return measure.settle_time(table["time"], table["v(out)"], start, target)
    except measure.Unsettled as unsettled:
        print(f"startup: {name}: {unsettled}; the figure is the window's length after its start, a lower bound")
        return unsettled.span


def startup(place):
    keys = ["target"] + [f"idd_{phase}_{point}" for point in COMMON_MODES for phase in ("levels", "rails")]
    raw = measure.read_raw(log_text(place), keys)
    target = raw["target"]
    columns = ["time", "v(out)"] + [f"su_{device}" for device in START_UP_DEVICES]
    settle = {name: {} for name in ("fast", "slow", "en", "pulse", "supply")}
    currents = {(device, ramp): [] for device in START_UP_DEVICES for ramp in ("fast", "slow")}

    for point, where in COMMON_MODES.items():
        runs = {"fast": FAST_STOPS[point], "ramped": RAMPED_STOP, "slow": SLOW_STOP, "slowramped": SLOW_STOP}
        tables = {}
        for run, stop in runs.items():
            tables[run] = measure.read_table(place / f"startup_{run}_{point}.dat", columns)
            require_end(tables[run], stop, f"{run} transient at the {where} common mode")

        fast = tables["fast"]
        settle["fast"][f"{where}"] = settle_or_span(
            f"settle_fast_{where}", measure.window(fast, *POWER_UP), FAST_START, target)
        settle["fast"][f"{where}_ramped"] = settle_or_span(
            f"settle_fast_{where}_ramped", measure.window(tables["ramped"], *POWER_UP), FAST_START, target)
        for run in ("slow", "slowramped"):
            settle["slow"][f"{where}_{run}"] = settle_or_span(
                f"settle_{run}_{where}", measure.window(tables[run], 0.0, SLOW_STOP), SLOW_START, target)
        settle["en"][where] = settle_or_span(
            f"settle_en_{where}", measure.window(fast, *WAKE_WINDOW), WAKE_EDGE, target)
        settle["pulse"][where] = settle_or_span(
            f"settle_pulse_{where}", measure.window(fast, *PULSE_WINDOW), PULSE_EDGE, target)
        if point == SUPPLY_STEP_POINT:
            for index, (edge, span) in enumerate(SUPPLY_STEPS):
                settle["supply"][f"{where}_{index}"] = settle_or_span(
                    f"settle_supply_{where}_{index}", measure.window(fast, *span), edge, target)

        for ramp, names, span in (("fast", ("fast", "ramped"), FAST_SETTLED), ("slow", ("slow", "slowramped"), SLOW_SETTLED)):
            for name in names:
                part = measure.window(tables[name], *span)
                for device in START_UP_DEVICES:
                    current = abs(measure.time_average(part["time"], part[f"su_{device}"])) * 1e9
                    currents[(device, ramp)].append(current)

    for where in COMMON_MODES.values():
        say(f"settle_fast_{where}_us", max(settle["fast"][where], settle["fast"][f"{where}_ramped"]) * 1e6)
        say(f"settle_en_{where}_us", settle["en"][where] * 1e6)
    say("settle_fast_us", max(settle["fast"].values()) * 1e6)
    say("settle_slow_us", max(settle["slow"].values()) * 1e6)
    say("settle_en_us", max(settle["en"].values()) * 1e6)
    say("settle_pulse_us", max(settle["pulse"].values()) * 1e6)
    say("settle_supply_us", max(settle["supply"].values()) * 1e6)

    # Power-down with the pins at VIL and VIH, and at the rails
    levels = max(abs(raw[f"idd_levels_{point}"]) for point in COMMON_MODES)
    rails = max(abs(raw[f"idd_rails_{point}"]) for point in COMMON_MODES)
    say("idd_pd_levels_ua", levels * 1e6)
    say("idd_pd_rails_ua", rails * 1e6)
    say("idd_pd_ua", max(levels, rails) * 1e6)

    # Start-up device currents once settled
    for (device, ramp), values in currents.items():
        say(f"su_{device}_{ramp}_na", max(values))
    say("su_worst_na", max(max(values) for values in currents.values()))


# Phases of the pins deck, each read over 10 us that end 1 us before the
# next edge: code 85 at the input levels, code 85 at the rails, code 42 at
# the rails, code 42 at the input levels, and EN at VIL
PIN_PHASES = {"85_levels": (29e-6, 39e-6), "85_rails": (49e-6, 59e-6),
              "42_rails": (69e-6, 79e-6), "42_levels": (89e-6, 99e-6)}
PIN_OFF = (109e-6, 119e-6)
PINS_STOP = 120e-6
REFERENCE = 0.5
SETTLED_BAND = 1e-3


def pins(place):
    table = measure.read_table(place / "pins.dat", ["time", "supply", "v(out)"])
    require_end(table, PINS_STOP, "transient")
    output, current = {}, {}
    for phase, (start, stop) in PIN_PHASES.items():
        part = measure.window(table, start, stop)
        output[phase] = measure.settled_average(part["time"], part["v(out)"], SETTLED_BAND)
        current[phase] = measure.idle_current(part["time"], part["supply"], part["v(out)"], LOAD)
    if output["85_rails"] <= output["42_rails"]:
        raise MeasureError("VOUT does not rise from code 42 to code 85")
    shift = measure.pin_level_shift([output["85_levels"], output["42_levels"]],
                                    [output["85_rails"], output["42_rails"]], REFERENCE)
    say("vout_shift_mv", shift * 1e3)
    say("idd_ua", max(current["85_levels"], current["42_levels"]) * 1e6)
    say("idd_rails_ua", max(current["85_rails"], current["42_rails"]) * 1e6)

    # The output is held by the network when disabled, so the supply current
    # is taken whole.
    off = measure.window(table, *PIN_OFF)
    say("idd_off_ua", measure.time_average(off["time"], off["supply"]) * 1e6)


# Common-mode step deck: edges start at 20 us and 60 us, 1 us long
STEP_EDGES, STEP_WINDOW, STEP_SETTLED = (20e-6, 60e-6), 30e-6, 10e-6


def cmstep(place):
    table = measure.read_table(place / "cmstep.dat")
    glitches = [measure.step_glitch(table["time"], table["v(out)"], edge, STEP_WINDOW, STEP_SETTLED)
                for edge in STEP_EDGES]
    say("glitch_rise_mv", glitches[0] * 1e3)
    say("glitch_fall_mv", glitches[1] * 1e3)
    say("glitch_mv", max(glitches) * 1e3)


# ---------------------------------------------------------------- integration

PSRR_MODES = ("mid", "top")
PSRR_POINTS = {"dc": None, "10k": 10e3, "100k": 100e3, "1m": 1e6}
DC_STAND_IN = 10.0


def supply_rejection_db(gain):
    """Input-referred PSRR in dB from |dVOUT/dVDD|, positive for rejection."""
    if isinstance(gain, bool) or not isinstance(gain, (int, float)) or not math.isfinite(gain) or gain <= 0:
        raise MeasureError(f"supply gain {gain!r} is not a positive number")
    return -20 * math.log10(gain / GAIN)


def psrr(place):
    worst = {}
    for index, mode in enumerate(PSRR_MODES, 1):
        table = measure.read_table(place / f"psrr_{index}.dat", ["frequency", "gain"])
        if table["frequency"][0] > DC_STAND_IN:
            raise MeasureError(f"psrr_{index}.dat starts above {DC_STAND_IN:g} Hz, so it has no DC point")
        for label, frequency in PSRR_POINTS.items():
            if frequency is None:
                gain = float(table["gain"][0])
            else:
                gain = measure.value_at(table["frequency"], table["gain"], frequency)
            value = supply_rejection_db(gain)
            say(f"psrr_{label}_{mode}_db", value)
            worst[label] = min(worst.get(label, math.inf), value)
    for label, value in worst.items():
        say(f"psrr_{label}_db", value)


# Runs of the vref deck, its ramp read from the second half of the hold at
# 0.35 V, and the levels and codes of its shorted-input points
VREF_RUNS = 4
VREF_RAMP = (10e-6, 10.02e-3)
VREF_LEVELS = ("0.45", "0.5", "0.55")
VREF_NOMINAL = "0.5"
EDGE_CODES = (0, 127)
CMRR_LIMIT = 10 ** (-70 / 20)
OFFSET_LIMIT = 0.5e-3


def largest_source(resistances, cm_gains, limit=CMRR_LIMIT):
    """Largest source resistance whose |common-mode gain| stays within limit.

    The gain is taken as linear in the resistance between the two runs that
    bracket the limit.
    """
    pairs = sorted(zip(resistances, cm_gains))
    if len(pairs) < 2 or len(pairs) != len(resistances) or len(resistances) != len(cm_gains):
        raise MeasureError("the source resistance needs two or more runs")
    for resistance, gain in pairs:
        if not (math.isfinite(resistance) and math.isfinite(gain)) or resistance <= 0:
            raise MeasureError(f"run at {resistance!r} Ohm reads {gain!r}")
    if len({resistance for resistance, _ in pairs}) != len(pairs):
        raise MeasureError("two runs share one source resistance")
    if abs(pairs[0][1]) > limit:
        raise MeasureError(f"the smallest source resistance, {pairs[0][0]:g} Ohm, already misses the limit")
    for (r1, g1), (r2, g2) in zip(pairs, pairs[1:]):
        if abs(g2) > limit:
            return r1 + (limit - abs(g1)) * (r2 - r1) / (abs(g2) - abs(g1))
    raise MeasureError(f"every run up to {pairs[-1][0]:g} Ohm meets the limit, so the sweep stops short")


def vref_tolerance(offsets, references, limit=OFFSET_LIMIT):
    """VREF tolerance for the offset row of a part trimmed to an end code.

    offsets and references hold the input offset and the VREF pin voltage by
    (code, level), with the inputs shorted. A part whose own offset puts it at
    an end code is trimmed exactly at the nominal level and keeps half a code
    step, so the rest of the limit is spent on the shift of the correction,
    taken as linear in the relative VREF difference.
    """
    needed = [(code, level) for code in EDGE_CODES for level in VREF_LEVELS]
    missing = [key for key in needed if key not in offsets or key not in references]
    if missing:
        raise MeasureError(f"missing trim points: {missing}")
    step = (offsets[EDGE_CODES[1], VREF_NOMINAL] - offsets[EDGE_CODES[0], VREF_NOMINAL]) / (EDGE_CODES[1] - EDGE_CODES[0])
    if step <= 0:
        raise MeasureError("the offset does not rise with the code")
    shifts, sensitivity = {}, 0.0
    for level in VREF_LEVELS:
        if level == VREF_NOMINAL:
            continue
        worst = 0.0
        for code in EDGE_CODES:
            shift = offsets[code, level] - offsets[code, VREF_NOMINAL]
            difference = references[code, level] / references[code, VREF_NOMINAL] - 1
            if abs(difference) < 1e-3:
                raise MeasureError(f"VREF at {level} V does not differ from the nominal level")
            sensitivity = max(sensitivity, abs(shift / difference))
            worst = shift if abs(shift) > abs(worst) else worst
        shifts[level] = worst
    budget = limit - step / 2
    if budget <= 0 or sensitivity <= 0:
        raise MeasureError("the trim leaves no budget for VREF")
    return step, shifts, budget / sensitivity


def vref(place):
    text = log_text(place)
    keys = [f"rref_{run}" for run in range(1, VREF_RUNS + 1)]
    keys += [f"{part}_{code}_{level}" for part in ("error", "ref") for code in EDGE_CODES + (64,) for level in VREF_LEVELS]
    raw = measure.read_raw(text, keys)

    # Common-mode ramps
    resistances, gains, ramps = [], [], []
    for run in range(1, VREF_RUNS + 1):
        table = measure.read_table(place / f"vref_{run}.dat", ["time", "v(sp)", "v(out)", "isp", "isn", "iref"])
        require_end(table, VREF_RAMP[1], f"ramp of run {run}")
        table = measure.window(table, *VREF_RAMP)
        gain = measure.common_mode_gain(table["v(sp)"], table["v(out)"], GAIN)
        resistance = raw[f"rref_{run}"]
        say(f"cmrr_{resistance:g}_ohm_db", -20 * math.log10(abs(gain)))
        resistances.append(resistance)
        gains.append(gain)
        ramps.append(table)
    say("rref_max_kohm", largest_source(resistances, gains) / 1e3)

    # Pin currents at the smallest source resistance
    table = ramps[resistances.index(min(resistances))]
    for pin in ("iref", "isp", "isn"):
        say(f"{pin}_min_ua", table[pin].min() * 1e6)
        say(f"{pin}_max_ua", table[pin].max() * 1e6)
    say("isp_isn_max_ua", float(np.max(np.abs(table["isp"] - table["isn"]))) * 1e6)

    # Trim correction against VREF
    offsets = {(code, level): raw[f"error_{code}_{level}"] / GAIN for code in EDGE_CODES for level in VREF_LEVELS}
    references = {(code, level): raw[f"ref_{code}_{level}"] for code in EDGE_CODES for level in VREF_LEVELS}
    step, shifts, tolerance = vref_tolerance(offsets, references)
    say("trim_step_uv", step * 1e6)
    for level, shift in shifts.items():
        say(f"trim_shift_{level.replace('.', 'p')}_mv", shift * 1e3)
    say("vref_tolerance_pct", tolerance * 100)


# Swing deck: VDD and VSN of each run, and the ramp
SWING_RUNS = (("30", 3.0, "low"), ("30", 3.0, "top"), ("36", 3.6, "low"), ("36", 3.6, "top"))
SWING_RAMP_END = 2.02e-3
SWING_START = 1.5
SWING_BAND = 0.01


def swing_top(shunt, reference, output, start=SWING_START, band=SWING_BAND):
    """Largest VOUT within band (relative) of 20 * shunt + VREF, walking up from start.

    The walk begins at the first point whose ideal output reaches start, so
    an offset near VREF, where one percent is only 5 mV, does not end it.
    The band's edge is interpolated between the last point inside it and the
    first outside.
    """
    shunt, reference, output = (np.asarray(column, float) for column in (shunt, reference, output))
    if shunt.size < 2 or not shunt.size == reference.size == output.size:
        raise MeasureError("the swing needs matching points")
    ideal = GAIN * shunt + reference
    if np.any(ideal <= 0):
        raise MeasureError("the ideal output is not positive")
    error = np.abs(output / ideal - 1)
    above = np.nonzero(ideal >= start)[0]
    if above.size == 0:
        raise MeasureError(f"the ideal output never reaches {start:g} V")
    first = above[0]
    if error[first] > band:
        raise MeasureError(f"VOUT is {error[first] * 100:.2f} % off at {ideal[first]:.3f} V, where the walk starts")
    outside = np.nonzero(error[first:] > band)[0]
    if outside.size == 0:
        raise MeasureError("the sweep never leaves the band, so it stops short of overload")
    index = first + outside[0]
    fraction = (band - error[index - 1]) / (error[index] - error[index - 1])
    return float(output[index - 1] + fraction * (output[index] - output[index - 1]))


def swing(place):
    worst = {}
    for run, (label, supply, base) in enumerate(SWING_RUNS, 1):
        table = measure.read_table(place / f"swing_{run}.dat", ["time", "v(vdd)", "v(sp)", "v(sn)", "v(ref)", "v(out)"])
        require_end(table, SWING_RAMP_END, f"ramp of run {run}")
        if abs(table["v(vdd)"][-1] - supply) > 1e-3:
            raise MeasureError(f"swing_{run}.dat runs at {table['v(vdd)'][-1]:g} V, not {supply:g} V")
        top = swing_top(table["v(sp)"] - table["v(sn)"], table["v(ref)"], table["v(out)"])
        say(f"swing_{label}_{base}_v", top)
        worst[label] = min(worst.get(label, math.inf), top)
    for label, top in worst.items():
        say(f"swing_{label}_v", top)


ABOVE_POINTS = ("0", "100", "150", "200")


def above(place):
    keys = [f"{part}_{point}" for point in ABOVE_POINTS for part in ("shunt", "ref", "out")]
    raw = measure.read_raw(log_text(place), keys)
    errors = {point: raw[f"out_{point}"] - (GAIN * raw[f"shunt_{point}"] + raw[f"ref_{point}"]) for point in ABOVE_POINTS}
    say("above_0_mv", errors["0"] * 1e3)
    for point in ABOVE_POINTS[1:]:
        say(f"above_{point}_mv", (errors[point] - errors["0"]) * 1e3)


# Shutdown deck: EN levels as fractions of VDD, at the start-up deck's
# common modes
SHUTDOWN_LEVELS = {"0.3": "vil", "0": "zero"}
SHUTDOWN_CURRENTS = ("isp", "isn", "iref")
EN_LOW_MAX = 0.05


def largest_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("no finite values to compare")
    return max(values, key=abs)


def shutdown(place):
    keys = [f"{level}_{point}_{part}" for level in SHUTDOWN_LEVELS for point in COMMON_MODES
            for part in ("en",) + SHUTDOWN_CURRENTS + ("vout",)]
    raw = measure.read_raw(log_text(place), keys)
    for point in COMMON_MODES:
        if raw[f"0_{point}_en"] > EN_LOW_MAX or raw[f"0.3_{point}_en"] < raw[f"0_{point}_en"] + 0.5:
            raise MeasureError("EN does not sit at VIL and at 0 V in the two passes")
    currents, outputs = [], []
    for level, level_name in SHUTDOWN_LEVELS.items():
        for point, point_name in COMMON_MODES.items():
            for part in SHUTDOWN_CURRENTS:
                value = raw[f"{level}_{point}_{part}"] * 1e6
                say(f"off_{level_name}_{point_name}_{part}_ua", value)
                currents.append(value)
            output = raw[f"{level}_{point}_vout"] * 1e3
            say(f"off_{level_name}_{point_name}_vout_mv", output)
            outputs.append(output)
    say("off_pin_max_ua", largest_magnitude(currents))
    say("off_vout_max_mv", largest_magnitude(outputs))


# ---------------------------------------------------------------- output short

# Short deck: six transients from EN low at the start-up deck's common
# modes, read once the limit has settled
SHORT_STOP, SHORT_SETTLED = 30e-6, (20e-6, 30e-6)
SHORT_BAND = 0.1e-3


def short(place):
    # iout is positive when the part sources, so the sink cases read negative
    for kind, sign in (("source", 1), ("sink", -1)):
        currents = []
        for common_mode in COMMON_MODES.values():
            what = f"{kind} short at the {common_mode} common mode"
            table = measure.read_table(place / f"short_{kind}_{common_mode}.dat", ["time", "iout"])
            require_end(table, SHORT_STOP, what)
            part = measure.window(table, *SHORT_SETTLED)
            current = sign * measure.settled_average(part["time"], part["iout"], SHORT_BAND)
            if current <= 0:
                raise MeasureError(f"the {what} flows the wrong way ({current * 1e3:.4g} mA)")
            say(f"short_{kind}_{common_mode}_ma", current * 1e3)
            currents.append(current)
        say(f"short_{kind}_ma", max(currents) * 1e3)


# ---------------------------------------------------------------- gain trim

GAIN_LOW, GAIN_HIGH = 0, 63
GAIN_CARRY = (31, 32)
GAIN_SIDES = ("low", "top")


def gainstep(place):
    """Step and DNL of each half's R2 against the gain code, the block alone; the worse half."""
    table = measure.read_table(place / "gainstep.dat", ["v-sweep", "rp", "rn"])
    figures = [measure.gain_step_figures(table["v-sweep"], table[half]) for half in ("rp", "rn")]
    say("step_max_pct", max(step for step, _, _ in figures))
    say("dnl_max_lsb", max(dnl for _, dnl, _ in figures))
    say("span_pct", min(span for _, _, span in figures))
    say("halves_pct", np.abs(table["rp"] / table["rn"] - 1).max() * 100)


def gaincode(place):
    """Span about 20, the carry's step, the switches' share and the linearity, whole IP."""
    codes = (GAIN_LOW, *GAIN_CARRY, GAIN_HIGH)
    raw = measure.read_raw(log_text(place), ["zero"] + [f"{kind}{code}" for code in codes for kind in ("in", "out")])
    gains = {code: (raw[f"out{code}"] - raw["zero"]) / raw[f"in{code}"] for code in codes}
    say("gain_low", gains[GAIN_LOW])
    say("gain_high", gains[GAIN_HIGH])
    say("span_min_pct", measure.span_around(gains[GAIN_LOW], gains[GAIN_HIGH], GAIN))
    say("carry_step_pct", (gains[GAIN_CARRY[1]] - gains[GAIN_CARRY[0]]) / GAIN * 100)

    shares = []
    for pick in (0, 7):
        table = measure.read_table(place / f"gaincode_share{pick}", ["gn", "tn", "gp", "tp"])
        shares += [measure.share_pct(table["gn"], table["tn"]), measure.share_pct(table["gp"], table["tp"])]
    say("share_pct", max(shares))

    worst = 0.0
    for code in (GAIN_LOW, GAIN_HIGH):
        for side in GAIN_SIDES:
            table = measure.read_table(place / f"gaincode_{side}{code}", ["vin", "vo"])
            worst = max(worst, measure.linearity_pct(table["vin"], table["vo"]))
    say("linearity_pct", worst)


BENCHES = {"function": function, "transfer": transfer, "ota_ac": ota_ac, "noise": noise,
           "dac": dac, "dacconv": dacconv, "loop": loop, "idle": idle,
           "startup": startup, "pins": pins, "cmstep": cmstep, "short": short, "psrr": psrr,
           "vref": vref, "swing": swing, "above": above, "shutdown": shutdown,
           "gainstep": gainstep, "gaincode": gaincode}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder())
    except MeasureError as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
