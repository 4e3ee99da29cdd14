# ----------------------------------------------------------------------------
# measure.py   Bench figures from ngspice results
# ----------------------------------------------------------------------------

import math
import re

import numpy as np


class MeasureError(Exception):
    """A result that is missing, garbled or out of its valid range."""


class Unsettled(MeasureError):
    """A whole record whose value does not settle at its target before it ends.

    span is the record's length after the start, a lower bound of the
    settling time, which a caller that has checked the record's end may
    report as a failing figure.
    """

    def __init__(self, message, span):
        super().__init__(message)
        self.span = span


# ---------------------------------------------------------------- reading

RAW = re.compile(r"^raw\s+(\S+)\s+(\S+)\s*$")


def read_raw(text, keys):
    """Values of the deck's 'raw KEY VALUE' lines; every key must appear once."""
    found = {}
    for line in text.splitlines():
        match = RAW.match(line.strip())
        if not match:
            if line.strip().startswith("raw"):
                raise MeasureError(f"unreadable raw line: {line.strip()!r}")
            continue
        key, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"raw {key} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"raw {key} is {word}")
        if key in found:
            raise MeasureError(f"raw {key} appears twice")
        found[key] = value
    missing = [key for key in keys if key not in found]
    if missing:
        raise MeasureError(f"missing raw values: {', '.join(missing)}")
    return found


def read_table(path, columns=()):
    """Columns of a file that ngspice's wrdata wrote with wr_vecnames and wr_singlescale.

    Every name in columns must be among them.
    """
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names, rows = lines[0], lines[1:]
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path} has rows of the wrong length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds nan or inf")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path} lacks the columns {', '.join(missing)}")
    return {name: data[:, index] for index, name in enumerate(names)}


# ---------------------------------------------------------------- DC

def two_point_gain(vin1, vout1, vin2, vout2):
    """Slope of the transfer between two points."""
    if vin2 == vin1:
        raise MeasureError("transfer points share one input")
    return (vout2 - vout1) / (vin2 - vin1)


def gain_error_pct(points, nominal=20.0):
    """Worst error of the two-point slope against the nominal gain, in percent."""
    if not points:
        raise MeasureError("no transfer points")
    return max(abs(two_point_gain(*point) / nominal - 1) * 100 for point in points)


def common_mode_gain(common, output, gain=20.0):
    """Input-referred common-mode gain over a sweep, signed.

    The magnitude is the output's whole spread over the sweep, per volt of
    common mode and divided by the differential gain. The sign is that of the
    output's change from the lowest to the highest common mode.
    """
    common, output = np.asarray(common, float), np.asarray(output, float)
    if common.size < 2 or common.size != output.size:
        raise MeasureError("common-mode sweep needs matching points")
    if not (np.all(np.isfinite(common)) and np.all(np.isfinite(output))):
        raise MeasureError("common-mode sweep holds nan or inf")
    span = common.max() - common.min()
    if span <= 0:
        raise MeasureError("common-mode sweep has no span")
    spread = output.max() - output.min()
    # A spread below a microvolt is numerical noise: hold it there, so the
    # figure stays finite.
    spread = max(spread, 1e-6)
    sign = -1.0 if output[np.argmax(common)] < output[np.argmin(common)] else 1.0
    return sign * spread / (span * gain)


def cmrr_db(common, output, gain=20.0):
    """DC CMRR from the output's spread over a common-mode sweep."""
    return -20 * math.log10(abs(common_mode_gain(common, output, gain)))


def span_codes(offsets, correction, nominal=64, top=127):
    """Codes nearest -correction and +correction of input-referred trim from the nominal code.

    offsets holds the input-referred offset in volts at codes 0, nominal and
    top. Each side takes its own mean step, and a code beyond the ends is
    held at the end.
    """
    missing = [code for code in (0, nominal, top) if code not in offsets]
    if missing:
        raise MeasureError(f"missing DAC codes: {missing}")
    values = {}
    for code in (0, nominal, top):
        value = offsets[code]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"offset at code {code} is not a finite number: {value!r}")
        values[code] = float(value)
    if not correction > 0:
        raise MeasureError("the correction must be positive")
    step_down = (values[nominal] - values[0]) / nominal
    step_up = (values[top] - values[nominal]) / (top - nominal)
    if step_down <= 0 or step_up <= 0:
        raise MeasureError("the offset does not rise with the code")
    minus = max(0, nominal - round(correction / step_down))
    plus = min(top, nominal + round(correction / step_up))
    return minus, plus


def variation_pct(values):
    """(max - min) / min of positive values, in percent."""
    values = np.asarray(values, float)
    if values.size < 2 or np.any(values <= 0):
        raise MeasureError("variation needs two or more positive values")
    return (values.max() - values.min()) / values.min() * 100


def dac_figures(offsets):
    """Span, step and worst DNL from input-referred offsets (mV) by code."""
    needed = [0, 127, 63, 64] + [1 << bit for bit in range(7)]
    missing = [code for code in needed if code not in offsets]
    if missing:
        raise MeasureError(f"missing DAC codes: {missing}")
    step = (offsets[127] - offsets[0]) / 127
    if step <= 0:
        raise MeasureError("the offset does not rise with the code")
    span = min(offsets[127] - offsets[64], offsets[64] - offsets[0])
    dnl = [abs((offsets[1 << bit] - offsets[0]) / ((1 << bit) * step) - 1) for bit in range(7)]
    dnl.append(abs((offsets[64] - offsets[63]) / step - 1))
    return span, step, max(dnl)


# ---------------------------------------------------------------- AC

def _log_interp(x, x1, x2, y1, y2):
    return y1 + (y2 - y1) * (math.log(x) - math.log(x1)) / (math.log(x2) - math.log(x1))


def falling_crossing(freq, value, level):
    """First frequency where value falls through level, interpolated on log f."""
    freq, value = np.asarray(freq, float), np.asarray(value, float)
    if freq.size < 2 or freq.size != value.size:
        raise MeasureError("sweep needs matching points")
    if value[0] <= level:
        raise MeasureError("the sweep starts below the level")
    for index in range(1, freq.size):
        if value[index] <= level:
            f1, f2 = freq[index - 1], freq[index]
            v1, v2 = value[index - 1], value[index]
            fraction = (v1 - level) / (v1 - v2)
            return math.exp(math.log(f1) + fraction * (math.log(f2) - math.log(f1)))
    raise MeasureError("the sweep never falls through the level")


def value_at(freq, value, at):
    """value at one frequency, interpolated on log f."""
    freq, value = np.asarray(freq, float), np.asarray(value, float)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz is outside the sweep")
    index = int(np.searchsorted(freq, at))
    if freq[index] == at:
        return float(value[index])
    return _log_interp(at, freq[index - 1], freq[index], value[index - 1], value[index])


def unity_gain(freq, magnitude):
    """Unity-gain frequency of a magnitude in V/V."""
    return falling_crossing(freq, 20 * np.log10(magnitude), 0.0)


def gain_bandwidth(freq, magnitude, at):
    """|A| times f at one frequency, the unity-gain frequency of a one-pole fit."""
    return math.exp(value_at(freq, np.log(magnitude), at)) * at


def bandwidth(freq, magnitude):
    """-3 dB frequency against the sweep's first point."""
    decibels = 20 * np.log10(magnitude)
    return falling_crossing(freq, decibels, decibels[0] - 3.0)


def middlebrook(voltage_gain, current_gain):
    """Loop gain from the voltage and current injections of one probe."""
    tv, ti = np.asarray(voltage_gain, complex), np.asarray(current_gain, complex)
    if tv.shape != ti.shape:
        raise MeasureError("the two injections have different sweeps")
    return (tv * ti - 1) / (tv + ti + 2)


def loop_margins(freq, real, imag):
    """Crossover, phase margin (deg) and gain margin (dB) of a loop gain T.

    Where the phase never reaches -180 deg within the sweep, the gain margin
    is taken at the last point, which is then a lower bound.
    """
    loop = np.asarray(real, float) + 1j * np.asarray(imag, float)
    decibels = 20 * np.log10(np.abs(loop))
    crossover = falling_crossing(freq, decibels, 0.0)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    margin = 180 + value_at(freq, phase, crossover)
    try:
        flip = falling_crossing(freq, phase, -180.0)
        gain_margin = -value_at(freq, decibels, flip)
    except MeasureError:
        gain_margin = -decibels[-1]
    return crossover, margin, gain_margin


# ---------------------------------------------------------------- transient

def settle_time(time, value, start, target, band=0.01, window=0.05, hold=5e-6):
    """Time from start until value stays within band of its final value.

    The final value must lie within window of target, because a dead circuit
    sits still and would otherwise settle at once, and the value must then
    stay settled for at least hold before the record ends. A record that
    misses either raises Unsettled with its length after start.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 2 or time.size != value.size:
        raise MeasureError("transient needs matching points")
    if not time[0] <= start < time[-1]:
        raise MeasureError("start lies outside the transient")
    final = value[-1]
    if abs(final - target) > window:
        raise Unsettled(f"final value {final:.4f} V is not within {window} V of {target:.4f} V", float(time[-1] - start))
    outside = np.nonzero(np.abs(value - final) > band)[0]
    if outside.size == 0 or time[outside[-1]] <= start:
        return 0.0
    # The last sample equals the final value, so a later sample always exists.
    settled = time[outside[-1] + 1]
    if time[-1] - settled < hold:
        raise Unsettled("the value never settles", float(time[-1] - start))
    return float(settled - start)


def window(table, start, stop):
    """The rows of a transient table from start to stop."""
    time = table["time"]
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"the transient holds no points from {start:g} s to {stop:g} s")
    return {name: column[keep] for name, column in table.items()}


def time_average(time, value):
    """Average of a transient value over its own time steps."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 2 or time[-1] <= time[0]:
        raise MeasureError("an average needs a time span")
    return float(np.trapezoid(value, time) / (time[-1] - time[0]))


def current_settle(time, current, start, target, band=0.01, window=0.2, ripple_time=2e-6):
    """Time from start until a current stays within band (relative) of its final value.

    The final value must lie within window (relative) of target, and its
    peak-to-peak over the last ripple_time must stay inside the band.
    """
    time, current = np.asarray(time, float), np.asarray(current, float)
    if target <= 0:
        raise MeasureError("the target current must be positive")
    tail = current[time >= time[-1] - ripple_time]
    if tail.size < 2:
        raise MeasureError("the transient ends too soon for a ripple check")
    final = current[-1]
    if np.ptp(tail) >= band * abs(final):
        raise MeasureError("the current still moves at the end of the transient")
    return settle_time(time, current, start, target, band * abs(final), window * target, hold=ripple_time)


def settled_average(time, value, band):
    """Average of a transient window whose peak-to-peak stays within band."""
    value = np.asarray(value, float)
    if value.size < 2:
        raise MeasureError("an average needs a time span")
    if np.ptp(value) > band:
        raise MeasureError(f"the value moves by {np.ptp(value):.4g} over the window, more than {band:g}")
    return time_average(time, value)


def pin_level_shift(at_levels, at_rails, reference, window=0.25):
    """Worst |VOUT with the pins at their input levels - VOUT with the pins at the rails|.

    Each rail-driven VOUT must lie within window of the reference, because a
    dead front end reads the same at both levels and would show no shift.
    """
    at_levels, at_rails = np.asarray(at_levels, float), np.asarray(at_rails, float)
    if at_levels.size == 0 or at_levels.shape != at_rails.shape:
        raise MeasureError("pin levels and rails need one VOUT each per code")
    stray = np.abs(at_rails - reference) > window
    if np.any(stray):
        raise MeasureError(f"rail-driven VOUT {at_rails[stray][0]:.4f} V is not within {window} V of {reference} V")
    return float(np.max(np.abs(at_levels - at_rails)))


def idle_current(time, supply, output, load):
    """Supply current less the load's share, averaged over the window."""
    return time_average(time, supply) - time_average(time, output) / load


def step_glitch(time, value, edge, span, settled):
    """Largest departure from the value settled at the end of a window.

    The window runs from edge to edge + span, and its last `settled` seconds
    give the settled value, so a DC shift across the step is not counted.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 2 or time.size != value.size:
        raise MeasureError("transient needs matching points")
    if not 0 < settled < span or not time[0] <= edge or edge + span > time[-1]:
        raise MeasureError("the step window lies outside the transient")
    inside = (time >= edge) & (time <= edge + span)
    tail = (time >= edge + span - settled) & (time <= edge + span)
    if np.count_nonzero(tail) < 2:
        raise MeasureError("no settled points at the end of the step window")
    final = time_average(time[tail], value[tail])
    return float(np.max(np.abs(value[inside] - final)))


# ---------------------------------------------------------------- gain trim

GAIN_CODES = 64


def _finite_array(values, what):
    array = np.asarray(values, float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} is empty or holds nan or inf")
    return array


def gain_step_figures(codes, resistance):
    """Largest step in percent of the gain, and DNL in steps, of one half's R2 against the code.

    resistance is R2 with its trim path at codes 0 to 63 in order. The gain
    follows R2, so a step in percent of the gain is the step over R2 at
    mid-scale. DNL is each step against the average step over the span, so a
    step that goes backwards reads at least 1.
    """
    codes = _finite_array(codes, "gain codes")
    resistance = _finite_array(resistance, "R2 against the code")
    if codes.size != GAIN_CODES or resistance.size != GAIN_CODES:
        raise MeasureError(f"gain step needs {GAIN_CODES} codes, got {codes.size} and {resistance.size}")
    if not np.array_equal(np.rint(codes), np.arange(GAIN_CODES)):
        raise MeasureError("gain codes are not 0 to 63 in order")
    steps = np.diff(resistance)
    average = (resistance[-1] - resistance[0]) / (GAIN_CODES - 1)
    if average <= 0:
        raise MeasureError("R2 does not rise over the gain code")
    middle = resistance[GAIN_CODES // 2]
    step_pct = steps.max() / middle * 100
    dnl = np.abs(steps / average - 1).max()
    span_pct = (resistance[-1] - resistance[0]) / middle * 100
    return step_pct, dnl, span_pct


def span_around(low_gain, high_gain, nominal=20.0):
    """Smaller reach of the trim below and above the nominal gain, in percent."""
    for value in (low_gain, high_gain):
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"gain {value} is not a positive number")
    return min(1 - low_gain / nominal, high_gain / nominal - 1) * 100


def linearity_pct(vin, vout, low=0.01, high=0.09, full_scale=2.0):
    """Largest departure of VOUT from the line through its values at low and high, in percent of full scale.

    The line is the tester's: its two points are interpolated at low and
    high volts across the shunt, and every point of the sweep is judged.
    """
    vin = _finite_array(vin, "linearity inputs")
    vout = _finite_array(vout, "linearity outputs")
    if vin.size != vout.size or vin.size < 3:
        raise MeasureError("linearity sweep needs at least three matching points")
    order = np.argsort(vin)
    vin, vout = vin[order], vout[order]
    if vin[0] > low or vin[-1] < high:
        raise MeasureError(f"linearity sweep from {vin[0]:.4g} V to {vin[-1]:.4g} V misses {low} V or {high} V")
    at_low, at_high = np.interp([low, high], vin, vout)
    line = at_low + (vin - low) * (at_high - at_low) / (high - low)
    return np.abs(vout - line).max() / full_scale * 100


def share_pct(part, whole):
    """Largest share of part in whole over a sweep, in percent, for the switch drops against R2's."""
    part = _finite_array(part, "switch drop")
    whole = _finite_array(whole, "R2 drop")
    if part.size != whole.size:
        raise MeasureError("switch and R2 drops differ in length")
    if np.any(np.abs(whole) < 1e-3):
        raise MeasureError("R2 drop under 1 mV, too small to divide by")
    return np.abs(part / whole).max() * 100
