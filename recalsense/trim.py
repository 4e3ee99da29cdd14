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


class TrimError(RuntimeError):
    pass


@dataclass(frozen=True)
class TrimResult:
    code: int
    error: float
    saturated: bool
    measurements: dict = field(default_factory=dict)
    order: tuple = ()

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


def successive_approximation(measure):
    """Set TRIM[6:0] from the MSB down with the inputs shorted.

    measure(code) returns VOUT - VREF in volts. VOUT rises with the code, so a
    bit is kept while VOUT is still below VREF. The code found and its upper
    neighbour are then compared, and the smaller |VOUT - VREF| wins, the lower
    code on a tie. Each code is measured once, and the compare reuses the
    readings of the search.
    """
    measurements = {}
    order = []

    def read(code):
        if code not in measurements:
            try:
                value = measure(code)
            except TrimError:
                raise
            except Exception as exc:
                raise TrimError(f"measurement at code {code} failed: {exc}") from exc
            measurements[code] = check_measurement(value, f"code {code}")
            order.append(code)
        return measurements[code]

    # Binary search
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if read(trial) < 0:
            code = trial

    # Neighbour compare
    error = read(code)
    if code < CODE_MAX:
        above = read(code + 1)
        if abs(above) < abs(error):
            code, error = code + 1, above

    saturated = (code == CODE_MIN and error > 0) or (code == CODE_MAX and error < 0)
    return TrimResult(code, error, saturated, dict(measurements), tuple(order))
