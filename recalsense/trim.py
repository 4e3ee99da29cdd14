# ----------------------------------------------------------------------------
# trim.py   Successive-approximation offset trim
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
    measurements = {}
    order = []

    def read(code):
        if code not in measurements:
            measurements[code] = checked_read(measure, code)
            order.append(code)
        return measurements[code]

    # Binary search
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if read(trial) < 0:
            code = trial

    # Neighbour compare
    searched = read(code)
    if code < CODE_MAX:
        above = read(code + 1)
        if abs(above) < abs(searched):
            code, searched = code + 1, above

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
