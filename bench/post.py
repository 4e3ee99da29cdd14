#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post.py   Figures of the benches from their raw results
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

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


# Common modes written by the ota_ac, noise and loop decks, one file each
OTA_POINTS, NOISE_POINTS, LOOP_POINTS = 5, 3, 5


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
    at_100k, at_1k = [], []
    for point in range(1, NOISE_POINTS + 1):
        table = measure.read_table(place / f"noise_{point}.dat")
        at_100k.append(measure.value_at(table["frequency"], table["inoise_spectrum"], 100e3))
        at_1k.append(measure.value_at(table["frequency"], table["inoise_spectrum"], 1e3))
    say("vn_100k_nv", max(at_100k) * 1e9)
    say("vn_1k_nv", max(at_1k) * 1e9)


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
    bands, margins, gains = [], [], []
    for point in range(1, LOOP_POINTS + 1):
        voltage = measure.read_table(place / f"loop_{point}_v.dat")
        current = measure.read_table(place / f"loop_{point}_i.dat")
        closed = measure.read_table(place / f"loop_{point}_c.dat")
        loop_gain = measure.middlebrook(voltage["tvre"] + 1j * voltage["tvim"], current["tire"] + 1j * current["tiim"])
        _, margin, gain_margin = measure.loop_margins(voltage["frequency"], loop_gain.real, loop_gain.imag)
        bands.append(measure.bandwidth(closed["frequency"], closed["closed"]))
        margins.append(margin)
        gains.append(gain_margin)
    say("bw_khz", min(bands) / 1e3)
    say("bw_spread_pct", measure.variation_pct(bands))
    say("pm_deg", min(margins))
    say("gm_db", min(gains))


def idle(place):
    table = measure.window(measure.read_table(place / "idle.dat"), 40e-6, 60e-6)
    say("idd_ua", measure.idle_current(table["time"], table["supply"], table["v(out)"], LOAD) * 1e6)


# Transient windows of the start-up deck: supply ramp ends, EN edges, and
# the settled stretches where the start-up devices are read
FAST_START, EN_LOW, EN_HIGH, FAST_STOP = 2e-6, 100e-6, 150.01e-6, 250e-6
SLOW_START, SLOW_STOP = 1001e-6, 1100e-6
FAST_SETTLED, SLOW_SETTLED = (80e-6, 98e-6), (1080e-6, SLOW_STOP)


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
    raw = measure.read_raw(log_text(place), ["target", "idd_pd"])
    columns = ["time", "v(out)", "su_bias", "su_tail"]
    fast = measure.read_table(place / "startup_fast.dat", columns)
    slow = measure.read_table(place / "startup_slow.dat", columns)
    require_end(fast, FAST_STOP, "fast transient")
    require_end(slow, SLOW_STOP, "slow transient")
    slow = measure.window(slow, 0.0, SLOW_STOP)
    ramp = measure.window(fast, 0.0, EN_LOW - 5e-6)
    wake = measure.window(fast, EN_HIGH - 1e-6, FAST_STOP)
    say("settle_fast_us", settle_or_span("settle_fast_us", ramp, FAST_START, raw["target"]) * 1e6)
    say("settle_slow_us", settle_or_span("settle_slow_us", slow, SLOW_START, raw["target"]) * 1e6)
    say("settle_en_us", settle_or_span("settle_en_us", wake, EN_HIGH, raw["target"]) * 1e6)
    say("idd_pd_ua", abs(raw["idd_pd"]) * 1e6)

    # Start-up device currents once settled
    settled = {"fast": measure.window(fast, *FAST_SETTLED), "slow": measure.window(slow, *SLOW_SETTLED)}
    currents = []
    for device in ("bias", "tail"):
        for ramp_name, table in settled.items():
            current = abs(measure.time_average(table["time"], table[f"su_{device}"])) * 1e9
            say(f"su_{device}_{ramp_name}_na", current)
            currents.append(current)
    say("su_worst_na", max(currents))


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


# Short deck: six transients from EN low, read once the limit has settled
SHORT_COMMON_MODES = ("low", "mid", "top")
SHORT_STOP, SHORT_SETTLED = 30e-6, (20e-6, 30e-6)
SHORT_BAND = 0.1e-3


def short(place):
    # iout is positive when the part sources, so the sink cases read negative
    for kind, sign in (("source", 1), ("sink", -1)):
        currents = []
        for common_mode in SHORT_COMMON_MODES:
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


BENCHES = {"function": function, "transfer": transfer, "ota_ac": ota_ac, "noise": noise,
           "dac": dac, "dacconv": dacconv, "loop": loop, "idle": idle,
           "startup": startup, "pins": pins, "cmstep": cmstep, "short": short}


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
