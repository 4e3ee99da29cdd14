# ----------------------------------------------------------------------------
# trim.py   Successive-approximation offset and gain trims
# ----------------------------------------------------------------------------

import math
import numbers
from dataclasses import dataclass, field

BITS         = 7
CODE_MIN     = 0
CODE_MAX     = (1 << BITS) - 1
NOMINAL_CODE = 64
GAIN         = 20.0
COMMON_MODE  = 1.65

STEP         = 0.19e-3      # V per code, input-referred, nominal
REREADS      = 4
OFFSET_LIMIT = 0.5e-3       # V, input-referred, the offset_trimmed row

HALF_STEP    = GAIN * STEP / 2

# A consistent tester reads one code twice within its noise. Readings that
# differ by half a step could have turned a compare of the search, so the
# code found is not trusted.
AGREEMENT    = HALF_STEP


class TrimError(RuntimeError):
    pass


class TrimReject(TrimError):
    """The part is rejected. The readings go with it for the log."""

    def __init__(self, reason, code, measurements, rereads):
        super().__init__(f"code {code}: {reason}")
        self.reason = reason
        self.code = code
        self.measurements = dict(measurements)
        self.rereads = tuple(rereads)


@dataclass(frozen=True)
class TrimResult:
    code: int
    error: float
    saturated: bool
    measurements: dict = field(default_factory=dict)
    order: tuple = ()
    rereads: tuple = ()

    @property
    def offset(self):
        """Input-referred offset left at the trimmed code, in volts."""
        return input_offset(self.error)


def input_offset(error):
    """Input-referred offset from VOUT - VREF with the inputs shorted."""
    return check_measurement(error, "VOUT - VREF") / GAIN


def check_measurement(value, where):
    if value is None:
        raise TrimError(f"no measurement for {where}")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"measurement for {where} is not a number: {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise TrimError(f"measurement for {where} is not finite: {number}")
    return number


def checked_read(measure, code):
    try:
        value = measure(code)
    except TrimError:
        raise
    except Exception as exc:
        raise TrimError(f"measurement at code {code} failed: {exc}") from exc
    return check_measurement(value, f"code {code}")


def memoised(measure):
    """read(code) through measure, each code read once, with the readings and their order."""
    measurements, order = {}, []

    def read(code):
        if code not in measurements:
            measurements[code] = checked_read(measure, code)
            order.append(code)
        return measurements[code]

    return read, measurements, order


def search_code(read, bits, below, distance):
    """Code set from the MSB down, then the closer of it and its upper neighbour.

    A bit is kept while below(read(code)) holds. distance turns a reading
    into its signed distance from the target; the smaller magnitude wins,
    the lower code on a tie. Returns the code and its distance.
    """
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if below(read(trial)):
            code = trial

    searched = distance(read(code))
    if code < (1 << bits) - 1:
        above = distance(read(code + 1))
        if abs(above) < abs(searched):
            code, searched = code + 1, above
    return code, searched


def successive_approximation(measure, reread=None):
    """Set TRIM[6:0] from the MSB down with the inputs shorted, then check the code found.

    measure(code) returns VOUT - VREF in volts. VOUT rises with the code, so a
    bit is kept while VOUT is still below VREF. The code found and its upper
    neighbour are compared on the search's readings, the smaller |VOUT - VREF|
    winning and the lower code on a tie. The winner is then read REREADS more
    times through reread (measure if not given), and the mean is the error
    kept. TrimReject is raised for a saturated code more than half a step
    off, a mean that disagrees with the search, or an offset above
    OFFSET_LIMIT.
    """
    reread = measure if reread is None else reread
    read, measurements, order = memoised(measure)

    # Binary search and neighbour compare
    code, searched = search_code(read, BITS, lambda error: error < 0, lambda error: error)

    # Check reads
    rereads = tuple(checked_read(reread, code) for _ in range(REREADS))
    error = sum(rereads) / REREADS
    saturated = (code == CODE_MIN and error > 0) or (code == CODE_MAX and error < 0)

    def reject(reason):
        raise TrimReject(reason, code, measurements, rereads)

    if abs(error - searched) > AGREEMENT:
        reject(f"check reads average {error * 1e3:+.4f} mV against {searched * 1e3:+.4f} mV "
               f"in the search, more than {AGREEMENT * 1e3:.2f} mV apart")
    if saturated and abs(error) > HALF_STEP:
        reject(f"offset beyond the trim span, {error / GAIN * 1e3:+.4f} mV left at the end code")
    if abs(error) > GAIN * OFFSET_LIMIT:
        reject(f"{error / GAIN * 1e3:+.4f} mV left, more than {OFFSET_LIMIT * 1e3:g} mV")

    return TrimResult(code, error, saturated, dict(measurements), tuple(order), rereads)


# ---------------------------------------------------------------- gain trim

GAIN_BITS          = 6
GAIN_CODE_MIN      = 0
GAIN_CODE_MAX      = (1 << GAIN_BITS) - 1
GAIN_NOMINAL_CODE  = 32

GAIN_STEP          = 0.0004     # relative gain per code, nominal
LOW_INPUT          = 0.010      # V across the shunt
HIGH_INPUT         = 0.090      # V across the shunt
GAIN_LIMIT         = 0.0005     # relative, the gain_trimmed row

HALF_GAIN_STEP     = GAIN_STEP / 2
GAIN_AGREEMENT     = HALF_GAIN_STEP


@dataclass(frozen=True)
class GainResult:
    code: int
    error: float
    saturated: bool
    measurements: dict = field(default_factory=dict)
    order: tuple = ()
    rereads: tuple = ()
    target: float = GAIN

    @property
    def gain(self):
        """Mean of the check reads, in V/V."""
        return self.target * (1 + self.error)


def gain_from_readings(low, high):
    """Gain from VOUT at LOW_INPUT and at HIGH_INPUT across the shunt."""
    low = check_measurement(low, f"VOUT at {LOW_INPUT * 1e3:g} mV")
    high = check_measurement(high, f"VOUT at {HIGH_INPUT * 1e3:g} mV")
    gain = (high - low) / (HIGH_INPUT - LOW_INPUT)
    if not gain > 0:
        raise TrimError(f"gain {gain:.6g} from VOUT {low:.6g} V and {high:.6g} V is not positive")
    return gain


def check_positive(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) \
            or value <= 0:
        raise TrimError(f"{what} {value!r} is not a finite positive number")
    return float(value)


def check_pair(values, what):
    if isinstance(values, (str, bytes)):
        raise TrimError(f"{what} is not a pair of numbers: {values!r}")
    try:
        pair = tuple(values)
    except TypeError:
        raise TrimError(f"{what} is not a pair of numbers: {values!r}") from None
    if len(pair) != 2:
        raise TrimError(f"{what} holds {len(pair)} values, not 2")
    return tuple(check_measurement(value, what) for value in pair)


def transimpedance(currents, readings):
    """VOUT change over the change of the current forced through the shunt, in ohms."""
    first, second = check_pair(currents, "forced currents")
    low, high = check_pair(readings, "VOUT readings")
    if first == second:
        raise TrimError(f"forced currents are equal ({first:g} A)")
    ohms = (high - low) / (second - first)
    if not ohms > 0:
        raise TrimError(f"transimpedance {ohms:.6g} Ohm is not positive")
    return ohms


def effective_gain(currents, readings, nominal_ohms):
    """Transimpedance over the nominal shunt, the gain that the user's loop sees."""
    nominal_ohms = check_positive(nominal_ohms, "nominal shunt resistance")
    return transimpedance(currents, readings) / nominal_ohms


def gain_search(measure, target=GAIN, reread=None, bracket=False):
    """Set GTRIM[5:0] from the MSB down, then check the code found.

    measure(code) returns the gain in V/V, which rises with the code, so a bit
    is kept while the gain is still below target. The code found and its upper
    neighbour are compared on the search's readings, the smaller |error|
    winning and the lower code on a tie. The winner is read REREADS more times
    through reread (measure if not given), and the mean gives the relative
    error kept. With bracket, both end codes are read first and a target
    outside their span is rejected before the search. TrimReject is raised for
    a saturated code more than half a step off, a mean that disagrees with the
    search, or an error above GAIN_LIMIT.
    """
    target = check_positive(target, "gain target")
    reread = measure if reread is None else reread
    read, measurements, order = memoised(measure)

    def relative(gain):
        return gain / target - 1

    # Span check
    if bracket:
        bottom = relative(read(GAIN_CODE_MIN))
        top = relative(read(GAIN_CODE_MAX))
        if top <= bottom:
            raise TrimReject(f"gain does not rise with the code, {bottom * 100:+.4f} % at code "
                             f"{GAIN_CODE_MIN} and {top * 100:+.4f} % at code {GAIN_CODE_MAX}",
                             GAIN_CODE_MAX, measurements, ())
        if bottom > HALF_GAIN_STEP:
            raise TrimReject(f"target below the trim span, {bottom * 100:+.4f} % at code {GAIN_CODE_MIN}",
                             GAIN_CODE_MIN, measurements, ())
        if top < -HALF_GAIN_STEP:
            raise TrimReject(f"target above the trim span, {top * 100:+.4f} % at code {GAIN_CODE_MAX}",
                             GAIN_CODE_MAX, measurements, ())

    # Binary search and neighbour compare
    code, searched = search_code(read, GAIN_BITS, lambda gain: gain < target, relative)

    # Check reads
    rereads = tuple(checked_read(reread, code) for _ in range(REREADS))
    error = relative(sum(rereads) / REREADS)
    saturated = (code == GAIN_CODE_MIN and error > 0) or (code == GAIN_CODE_MAX and error < 0)

    def reject(reason):
        raise TrimReject(reason, code, measurements, rereads)

    if abs(error - searched) > GAIN_AGREEMENT:
        reject(f"check reads average {error * 100:+.4f} % against {searched * 100:+.4f} % "
               f"in the search, more than {GAIN_AGREEMENT * 100:.2f} % apart")
    if saturated and abs(error) > HALF_GAIN_STEP:
        reject(f"gain beyond the trim span, {error * 100:+.4f} % left at the end code")
    if abs(error) > GAIN_LIMIT:
        reject(f"{error * 100:+.4f} % left, more than {GAIN_LIMIT * 100:g} %")

    return GainResult(code, error, saturated, dict(measurements), tuple(order), rereads, target)


def shunt_search(read, nominal_ohms, target=GAIN, reread=None):
    """Gain trim on a module tester that forces two currents through the shunt.

    read(code) returns the forced currents and the VOUT readings at them. The
    search sets the effective gain, transimpedance over nominal_ohms, to
    target, so the trim absorbs the shunt's own error. The end codes are read
    first, so a shunt beyond the span is rejected before the search.
    """
    check_positive(target, "gain target")
    check_positive(nominal_ohms, "nominal shunt resistance")
    reread = read if reread is None else reread

    def gain(source, code):
        reading = source(code)
        if not isinstance(reading, (tuple, list)) or len(reading) != 2:
            raise TrimError(f"reading at code {code} is not forced currents and VOUT readings: {reading!r}")
        return effective_gain(*reading, nominal_ohms)

    def measure(code):
        return gain(read, code)

    def check(code):
        return gain(reread, code)

    return gain_search(measure, target, check, bracket=True)
