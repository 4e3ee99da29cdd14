# ----------------------------------------------------------------------------
# fit.py   Model parameters from block simulations
# ----------------------------------------------------------------------------

import math

import numpy as np
from scipy.optimize import least_squares

BITS        = 7
NOMINAL     = 64
GAIN_BITS   = 6
GAIN_CODE   = 32
TRIM_TEMP   = 27.0
TRIM_VDD    = 3.3
CENTRE      = 1.65
MILLER      = 7.5e-12
OUTPUT_RO   = 1e6


class FitError(RuntimeError):
    pass


def _finite(name, values):
    array = np.asarray(values)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise FitError(f"{name} is empty or holds nan or inf")
    return array


# ---------------------------------------------------------------- amplifier

def amplifier_response(frequency, gm1, ro1, gm2, load_g, load_c, cc=MILLER):
    """Open-loop gain of two inverting stages with Miller compensation.

    load_g and load_c are the output node's conductance and capacitance, the
    stage's own and the load's together.
    """
    s = 2j * math.pi * np.asarray(frequency, float)
    node = 1.0 / ro1 + s * cc
    output = load_g + s * (load_c + cc)
    return -gm1 / (node * output / (s * cc - gm2) - s * cc)


def fit_amplifier(frequency, gain, load_r, load_c, cc=MILLER, ro2=OUTPUT_RO):
    """gm1, ro1 and gm2 that match a measured complex open-loop gain.

    Only points down to unity gain are used. Above it the folding nodes' and
    the class-AB stage's own poles take over, which the front end's loop,
    crossing twenty times lower, does not see.
    """
    frequency = _finite("frequency", frequency).astype(float)
    gain = _finite("gain", gain).astype(complex)
    if frequency.shape != gain.shape or frequency.size < 10:
        raise FitError("the open-loop sweep needs matching frequency and gain points")
    if abs(gain[0]) < 100:
        raise FitError(f"open-loop gain of {abs(gain[0]):.3g} at {frequency[0]:g} Hz is not an amplifier's")
    used = np.abs(gain) > 1.0
    if used.sum() < 10:
        raise FitError("fewer than ten points above unity gain")
    frequency, gain = frequency[used], gain[used]
    load_g = 1.0 / load_r + 1.0 / ro2

    # Starting point from the gain-bandwidth product and the DC gain
    product = abs(gain[-1]) * frequency[-1]
    gm1 = 2 * math.pi * product * cc
    start = np.log([gm1, abs(gain[0]) * load_g / (gm1 * 2e-3), 2e-3])

    def residual(logs):
        gm1, ro1, gm2 = np.exp(logs)
        model = amplifier_response(frequency, gm1, ro1, gm2, load_g, load_c, cc)
        ratio = model / gain
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    result = least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=4000)
    if not result.success:
        raise FitError(f"the amplifier fit did not converge: {result.message}")
    gm1, ro1, gm2 = np.exp(result.x)
    error = float(np.max(np.abs(residual(result.x))))
    return {"gm1": gm1, "ro1": ro1, "gm2": gm2, "ro2": ro2, "cc": cc, "worst_residual": error}


def gm1_law(common_modes, gm1_values, centre=CENTRE):
    """gm1 at the centre and its relative slope and curvature over common mode."""
    common_modes = _finite("common modes", common_modes).astype(float)
    gm1_values = _finite("gm1 values", gm1_values).astype(float)
    if common_modes.size != gm1_values.size or common_modes.size < 3:
        raise FitError("the gm1 law needs three or more common modes")
    if np.any(gm1_values <= 0):
        raise FitError("a fitted gm1 is not positive")
    curve, slope, level = np.polyfit(common_modes - centre, gm1_values, 2)
    return {"gm1": level, "gm1_slope": slope / level, "gm1_curve": curve / level}


# ---------------------------------------------------------------- network

def network_response(frequency, r1, ratio, cr2, cin, cdiff, drive):
    """INN and INP for a unit drive at VSN ("vsn") or FB ("fb"), the rest held.

    Each R2 is split in two halves around cr2. cin loads INN and INP to VSS,
    and cdiff joins them, which is the pair's gate capacitance through its
    tail.
    """
    if drive not in ("vsn", "fb"):
        raise FitError(f"unknown drive {drive!r}")
    s = 2j * math.pi * np.asarray(frequency, float)
    one = np.ones_like(s)
    g1, half = 1.0 / r1, 1.0 / (0.5 * ratio * r1)
    source_inn = g1 if drive == "vsn" else 0.0
    source_tap = half if drive == "fb" else 0.0

    # Nodes inn, tap, inp, reference tap
    matrix = np.zeros((s.size, 4, 4), complex)
    matrix[:, 0, 0] = g1 + half + s * (cin + cdiff)
    matrix[:, 0, 1] = -half
    matrix[:, 0, 2] = -s * cdiff
    matrix[:, 1, 0] = -half
    matrix[:, 1, 1] = 2 * half + s * cr2
    matrix[:, 2, 0] = -s * cdiff
    matrix[:, 2, 2] = g1 + half + s * (cin + cdiff)
    matrix[:, 2, 3] = -half
    matrix[:, 3, 2] = -half
    matrix[:, 3, 3] = 2 * half + s * cr2
    currents = np.zeros((s.size, 4), complex)
    currents[:, 0] = source_inn * one
    currents[:, 1] = source_tap * one
    nodes = np.linalg.solve(matrix, currents[..., None])[..., 0]
    return nodes[:, 0], nodes[:, 2]


def fit_network(frequency, responses, r1):
    """ratio from the low-frequency feedback factor, then cr2, cin and cdiff.

    responses maps (drive, node) to a complex sweep, for the drives "vsn"
    and "fb" and the nodes "inn" and "inp". cr2 delays only the feedback,
    cin loads both paths alike and cdiff moves INP, so the four sweeps
    together tell them apart.
    """
    frequency = _finite("frequency", frequency).astype(float)
    keys = [(drive, node) for drive in ("vsn", "fb") for node in ("inn", "inp")]
    try:
        measured = {key: _finite(f"{key[0]} to {key[1]}", responses[key]).astype(complex) for key in keys}
    except KeyError as missing:
        raise FitError(f"no network sweep for {missing}") from None
    if any(sweep.shape != frequency.shape for sweep in measured.values()) or frequency.size < 10:
        raise FitError("the network sweeps need matching frequency points")
    if not r1 > 0:
        raise FitError(f"R1 of {r1!r} ohm is not a resistance")
    beta, alpha = abs(measured[("fb", "inn")][0]), abs(measured[("vsn", "inn")][0])
    if not 0 < beta < 1 or not 0 < alpha < 1:
        raise FitError(f"feedback factor {beta:.4g} or input factor {alpha:.4g} is not a divider's")
    ratio = 1.0 / beta - 1.0

    # Up to where the feedback has fallen to half, past the loop's crossing
    used = np.abs(measured[("fb", "inn")]) > 0.5 * beta
    frequency = frequency[used]
    measured = {key: sweep[used] for key, sweep in measured.items()}

    def residual(logs):
        cr2, cin, cdiff = np.exp(logs)
        parts = []
        for drive in ("vsn", "fb"):
            inn, inp = network_response(frequency, r1, ratio, cr2, cin, cdiff, drive)
            for node, model in (("inn", inn), ("inp", inp)):
                # INP moves little, so its error counts against INN's size
                scale = np.abs(measured[(drive, "inn")])
                error = (model - measured[(drive, node)]) / scale
                parts += [error.real, error.imag]
        return np.concatenate(parts)

    result = least_squares(residual, np.log([0.3e-12, 0.5e-12, 0.3e-12]), method="lm", xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise FitError(f"the network fit did not converge: {result.message}")
    cr2, cin, cdiff = np.exp(result.x)
    return {"r1": r1, "ratio": ratio, "cr2": cr2, "cin": cin, "cdiff": cdiff,
            "network_residual": float(np.max(np.abs(residual(result.x))))}


# ---------------------------------------------------------------- gain-trim paths

PATH_TOP    = 10e6
PATH_CAPS   = ("end", "middle", "end_pin", "middle_pin", "pin")
PATH_KEYS   = (("pin", "end"), ("pin", "middle"), ("pin", "current"), ("end", "end"), ("end", "middle"))


def path_response(frequency, coarse, fine, capacitances, drive):
    """The end and middle of a trim path and the pin's current, for a unit drive.

    The path runs from its end through coarse to its middle and through fine
    to its pin. capacitances maps "end" and "middle" (to VSS), "end_pin" and
    "middle_pin" (to the pin) and "pin" (to VSS) to farads. Drive "pin" is
    1 V at the pin with the end open, and drive "end" is 1 A into the end
    with the pin held, whose pin current is returned as zero.
    """
    if drive not in ("pin", "end"):
        raise FitError(f"unknown drive {drive!r}")
    s = 2j * math.pi * np.asarray(frequency, float)
    c = capacitances
    matrix = np.zeros((s.size, 2, 2), complex)
    matrix[:, 0, 0] = 1.0 / coarse + s * (c["end"] + c["end_pin"])
    matrix[:, 0, 1] = -1.0 / coarse
    matrix[:, 1, 0] = -1.0 / coarse
    matrix[:, 1, 1] = 1.0 / coarse + 1.0 / fine + s * (c["middle"] + c["middle_pin"])
    currents = np.zeros((s.size, 2), complex)
    if drive == "pin":
        currents[:, 0] = s * c["end_pin"]
        currents[:, 1] = 1.0 / fine + s * c["middle_pin"]
    else:
        currents[:, 0] = 1.0
    end, middle = np.moveaxis(np.linalg.solve(matrix, currents[..., None])[..., 0], -1, 0)
    if drive == "end":
        return end, middle, np.zeros_like(end)
    pin = s * (c["pin"] + c["end_pin"] * (1 - end) + c["middle_pin"] * (1 - middle)) + (1 - middle) / fine
    return end, middle, pin


def fit_path(frequency, codes, top=PATH_TOP):
    """One set of path capacitances that matches the path's sweeps at several gain codes.

    codes holds, for each code, (coarse, fine, responses): the DC
    resistances from the end to the middle and from the middle to the pin,
    and a map from each of PATH_KEYS to a complex sweep at frequency. Points
    up to top are used. The residual of each code is its worst point,
    relative to the pin's drive for a voltage, to the reading itself for
    the pin's current and to the end's impedance for a transimpedance.
    """
    frequency = _finite("frequency", frequency).astype(float)
    if frequency.size < 10 or np.any(frequency <= 0) or not codes:
        raise FitError("the path fit needs ten or more positive frequencies and one code or more")
    used = frequency <= top
    if used.sum() < 10:
        raise FitError(f"fewer than ten path points up to {top:g} Hz")
    sweeps = []
    for coarse, fine, responses in codes:
        if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0
                   for value in (coarse, fine)):
            raise FitError(f"path resistances {coarse!r} and {fine!r} Ohm are not resistances")
        try:
            measured = {key: _finite(f"{key[0]} drive, {key[1]}", responses[key]).astype(complex)
                        for key in PATH_KEYS}
        except KeyError as missing:
            raise FitError(f"no path sweep for {missing}") from None
        if any(sweep.shape != frequency.shape for sweep in measured.values()):
            raise FitError("the path sweeps need matching frequency points")
        if abs(measured[("pin", "end")][0] - 1) > 0.01 or abs(measured[("end", "end")][0]) < 0.5 * (coarse + fine):
            raise FitError("the path does not follow its pin at the lowest frequency, or its end is shorted")
        sweeps.append((coarse, fine, {key: sweep[used] for key, sweep in measured.items()}))
    frequency = frequency[used]

    def parts(logs):
        capacitances = dict(zip(PATH_CAPS, np.exp(logs)))
        for coarse, fine, measured in sweeps:
            end, middle, current = path_response(frequency, coarse, fine, capacitances, "pin")
            far, inner, _ = path_response(frequency, coarse, fine, capacitances, "end")
            impedance = np.abs(measured[("end", "end")])
            yield np.concatenate([end - measured[("pin", "end")],
                                  middle - measured[("pin", "middle")],
                                  (current - measured[("pin", "current")]) / np.abs(measured[("pin", "current")]),
                                  (far - measured[("end", "end")]) / impedance,
                                  (inner - measured[("end", "middle")]) / impedance])

    def residual(logs):
        error = np.concatenate(list(parts(logs)))
        return np.concatenate([error.real, error.imag])

    # Starting point: the pin's own capacitance from the lowest frequency
    low = sweeps[0][2][("pin", "current")][0] / (2j * math.pi * frequency[0])
    start = np.log([1e-12, 1e-12, 1e-13, 1e-13, max(low.real, 1e-13)])
    result = least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=4000)
    if not result.success:
        raise FitError(f"the path fit did not converge: {result.message}")
    found = dict(zip(PATH_CAPS, np.exp(result.x)))
    found["residuals"] = [float(np.max(np.abs(error))) for error in parts(result.x)]
    return found


def fit_series(frequency, follow, resistance, top=PATH_TOP):
    """Capacitance at the core side of a series resistor, from that node against its pin.

    follow is the core side's voltage for 1 V at the pin with the core side
    open, a single pole 1 / (1 + s resistance c). Returns c and the worst
    relative residual up to top.
    """
    frequency = _finite("frequency", frequency).astype(float)
    follow = _finite("series response", follow).astype(complex)
    if frequency.shape != follow.shape or frequency.size < 10 or np.any(frequency <= 0):
        raise FitError("the series sweep needs ten or more matching positive points")
    if not (isinstance(resistance, (int, float)) and math.isfinite(resistance) and resistance > 0):
        raise FitError(f"series resistance {resistance!r} Ohm is not a resistance")
    if abs(follow[0] - 1) > 0.01:
        raise FitError(f"the series node reads {abs(follow[0]):.4g} of its pin at the lowest frequency")
    used = frequency <= top
    if used.sum() < 10:
        raise FitError(f"fewer than ten series points up to {top:g} Hz")
    frequency, follow = frequency[used], follow[used]
    s = 2j * math.pi * frequency * resistance
    lag = 1.0 / follow - 1.0
    capacitance = float(np.real(np.vdot(s, lag)) / np.real(np.vdot(s, s)))
    if not capacitance >= 0:
        raise FitError(f"the series node leads its pin ({capacitance:.3g} F)")
    model = 1.0 / (1.0 + s * capacitance)
    return capacitance, float(np.max(np.abs(model / follow - 1)))


# ---------------------------------------------------------------- trim

TEMPERATURES = (-40.0, TRIM_TEMP, 85.0)
SUPPLIES     = (3.0, TRIM_VDD, 3.6)


def trim_law(readings):
    """Bit weights, systematic offset and the step's laws from DAC readings.

    readings maps (temperature, supply) to {code: input-referred offset in
    volts}. At 27 C and 3.3 V it needs codes 0, 63, 64, 127 and 64 plus each
    lower bit; at -40 C and 85 C (3.3 V), and at 3.0 V and 3.6 V (27 C),
    codes 0, 64 and 127.

    The weights are taken at mid-scale, where the trim lands. Towards the ends
    of the range the pair's transfer bends the offset against code, and a
    cubic term fitted to codes 0 and 127 carries that.
    """
    def offset(point, code):
        try:
            value = readings[point][code]
        except KeyError:
            raise FitError(f"no reading at code {code}, {point[0]:g} C, {point[1]:g} V") from None
        if value is None or not math.isfinite(value):
            raise FitError(f"reading at code {code}, {point[0]:g} C, {point[1]:g} V is not a number")
        return float(value)

    centre = (TRIM_TEMP, TRIM_VDD)
    middle = offset(centre, NOMINAL)
    weights = [offset(centre, NOMINAL + (1 << bit)) - middle for bit in range(BITS - 1)]
    weights.append(sum(weights) + middle - offset(centre, NOMINAL - 1))
    if not all(weight > 0 for weight in weights):
        raise FitError("a bit's weight is not positive, so VOUT does not rise with the code")

    # Cubic bend from the two ends
    ends = np.array([-weights[-1], sum(weights[:-1])])
    bends = np.array([offset(centre, 0), offset(centre, (1 << BITS) - 1)]) - middle - ends
    cubic = float(np.dot(bends, ends ** 3) / np.dot(ends ** 3, ends ** 3))

    span = offset(centre, (1 << BITS) - 1) - offset(centre, 0)

    def scale(point):
        return (offset(point, (1 << BITS) - 1) - offset(point, 0)) / span

    cold, hot = (TEMPERATURES[0], TRIM_VDD), (TEMPERATURES[2], TRIM_VDD)
    low, high = (TRIM_TEMP, SUPPLIES[0]), (TRIM_TEMP, SUPPLIES[2])
    temps = np.array(TEMPERATURES) - TRIM_TEMP
    step_t2, step_t1, _ = np.polyfit(temps, [scale(cold), 1.0, scale(hot)], 2)
    sys_t2, sys_t1, _ = np.polyfit(temps, [offset(cold, NOMINAL), middle, offset(hot, NOMINAL)], 2)
    law = {f"w{bit}": weight for bit, weight in enumerate(weights)}
    law.update({
        "trim_cubic": cubic,
        "sys": middle,
        "sys_t1": sys_t1,
        "sys_t2": sys_t2,
        "sys_v": (offset(high, NOMINAL) - offset(low, NOMINAL)) / (SUPPLIES[2] - SUPPLIES[0]),
        "step_t1": step_t1,
        "step_t2": step_t2,
        "step_v": (scale(high) - scale(low)) / (SUPPLIES[2] - SUPPLIES[0]),
    })
    return law


def dnl_lsb(weights):
    """Worst differential nonlinearity over every code step, in LSB of the full scale."""
    weights = np.asarray(weights, float)
    step = weights.sum() / ((1 << BITS) - 1)
    codes = np.arange(1 << BITS)
    levels = np.array([sum(weights[bit] for bit in range(BITS) if code >> bit & 1) for code in codes])
    return float(np.max(np.abs(np.diff(levels) / step - 1.0)))


# ---------------------------------------------------------------- gain word

def word_sum(weights, code):
    return sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)


def word_split(weights, code):
    """The fine (bits 0 to 2) and coarse (bits 3 to 5) parts of the word at code."""
    if len(weights) != GAIN_BITS or not 0 <= code < 1 << GAIN_BITS:
        raise FitError(f"the word needs {GAIN_BITS} weights and a code from 0 to {(1 << GAIN_BITS) - 1}")
    fine = word_sum(weights[:GAIN_BITS // 2], code & 7)
    return fine, word_sum(weights, code) - fine


def path_departure(coarse, fine, span, weights, readings):
    """Worst relative departure of a model path's pieces from the block's readings.

    The model's pieces at a code are coarse and fine (code 0) lengthened by
    span times the coarse and fine parts of the word. readings maps each
    code to the block's (coarse, fine) resistances.
    """
    if not readings:
        raise FitError("no path reading to compare")
    worst = 0.0
    for code, pieces in readings.items():
        part_fine, part_coarse = word_split(weights, code)
        model = (coarse + span * part_coarse, fine + span * part_fine)
        for found, read in zip(model, pieces):
            if isinstance(read, bool) or not isinstance(read, (int, float)) or not math.isfinite(read) or read <= 0:
                raise FitError(f"path reading {read!r} Ohm at code {code} is not a resistance")
            worst = max(worst, abs(found / read - 1))
    return worst


def gain_word(codes, resistances):
    """Each GTRIM bit's relative weight from R2 with its trim path at every code.

    resistances[i] is R2 and its path at codes[i], and every code from 0 to
    63 must be there once. The weights are the single-bit codes against code
    0, step_ohms is the mean step, and word_error_lsb is the worst code's
    departure from the sum of its bits, in mean steps.
    """
    codes = _finite("gain codes", codes).astype(float)
    resistances = _finite("path resistances", resistances).astype(float)
    count = 1 << GAIN_BITS
    if codes.shape != resistances.shape or sorted(codes.tolist()) != list(range(count)):
        raise FitError(f"the gain word needs every code from 0 to {count - 1} once, with a resistance each")
    if np.any(resistances <= 0):
        raise FitError("a path resistance is not positive")
    by_code = resistances[np.argsort(codes)]
    base = by_code[0]
    weights = [by_code[1 << bit] / base - 1 for bit in range(GAIN_BITS)]
    if not all(weight > 0 for weight in weights):
        raise FitError("a gain bit's weight is not positive, so R2 does not grow with the code")
    step = (by_code[-1] - base) / (count - 1)
    predicted = np.array([base * (1 + word_sum(weights, code)) for code in range(count)])
    word = {f"gw{bit}": weight for bit, weight in enumerate(weights)}
    word["step_ohms"] = float(step)
    word["word_error_lsb"] = float(np.max(np.abs(by_code - predicted)) / step)
    return word


def span_drift(at_trim, *others):
    """Largest change of the gain at the top code against code 0, from the trim point to the others.

    Each argument is (codes, resistances) of R2 with its path, codes 0 and
    63 among them. The result is relative to the gain.
    """
    top = (1 << GAIN_BITS) - 1

    def span(codes, resistances):
        codes = _finite("gain codes", codes).astype(float)
        resistances = _finite("path resistances", resistances).astype(float)
        if codes.shape != resistances.shape or np.any(resistances <= 0):
            raise FitError("path resistances must be positive, one for each code")
        ends = []
        for code in (0, top):
            found = np.flatnonzero(codes == code)
            if found.size != 1:
                raise FitError(f"code {code} is not read once")
            ends.append(resistances[found[0]])
        return ends[1] / ends[0]

    if not others:
        raise FitError("no read point to compare with the trim point")
    reference = span(*at_trim)
    return max(abs(span(*other) / reference - 1) for other in others)


def gain_law(gains, weights, code=GAIN_CODE):
    """ratio0 and the gain's laws in temperature and supply from gains at one code.

    gains maps (temperature, supply) to the gain in V/V at code, at 27 C and
    3.3 V, at -40 C and 85 C (3.3 V), and at 3.0 V and 3.6 V (27 C). The
    law is quadratic in temperature and linear in supply, relative to the
    gain at 27 C and 3.3 V.
    """
    def gain(point):
        try:
            value = gains[point]
        except KeyError:
            raise FitError(f"no gain at {point[0]:g} C, {point[1]:g} V") from None
        if isinstance(value, bool) or value is None or not math.isfinite(value) or value <= 0:
            raise FitError(f"gain {value!r} at {point[0]:g} C, {point[1]:g} V is not a positive number")
        return float(value)

    if len(weights) != GAIN_BITS or not all(math.isfinite(weight) and weight > 0 for weight in weights):
        raise FitError(f"the gain word needs {GAIN_BITS} positive weights")
    if not 0 <= code < 1 << GAIN_BITS:
        raise FitError(f"gain code {code} is out of range")
    centre = gain((TRIM_TEMP, TRIM_VDD))
    temps = np.array(TEMPERATURES) - TRIM_TEMP
    relative = [gain((TEMPERATURES[0], TRIM_VDD)) / centre, 1.0, gain((TEMPERATURES[2], TRIM_VDD)) / centre]
    gain_t2, gain_t1, _ = np.polyfit(temps, relative, 2)
    gain_v = (gain((TRIM_TEMP, SUPPLIES[2])) - gain((TRIM_TEMP, SUPPLIES[0]))) / centre \
        / (SUPPLIES[2] - SUPPLIES[0])
    return {"ratio0": centre / (1 + word_sum(weights, code)),
            "gain_t1": float(gain_t1), "gain_t2": float(gain_t2), "gain_v": float(gain_v)}


# ---------------------------------------------------------------- resistor mismatch

# res_high_po as the kit's combined models draw it (continuous/models_resistors.spice
# and models_global.spice): a body of leff / weff squares whose sheet has the
# relative spread BODY_MATCH / sqrt(w l), in series with one head of 1 / (weff
# + HEAD_WIDEN) squares whose sheet has the spread HEAD_MATCH / sqrt(w), w and l
# in um as drawn.
BODY_SHEET  = 325.0         # Ohm per square, nominal
HEAD_SHEET  = 345.8312      # Ohm per square, nominal
BODY_MATCH  = 2.06e-2       # um
HEAD_MATCH  = 6.3e-2        # um^0.5
WIDTH_TRIM  = -0.001        # um, weff - w
LENGTH_ADD  = 0.247         # um, leff - l
HEAD_WIDEN  = 0.1558        # um


def resistor(width, length):
    """Nominal resistance and mismatch variance of one res_high_po device, in Ohm and Ohm^2."""
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0
               for value in (width, length)):
        raise FitError(f"a resistor of {width!r} by {length!r} um is not drawable")
    effective = width + WIDTH_TRIM
    body = BODY_SHEET * (length + LENGTH_ADD) / effective
    head = HEAD_SHEET / (effective + HEAD_WIDEN)
    variance = (body * BODY_MATCH) ** 2 / (width * length) + (head * HEAD_MATCH) ** 2 / width
    return body + head, variance


def series(*parts):
    """Independent (resistance, variance) parts in series."""
    if not parts:
        raise FitError("a series chain needs a part")
    return sum(part[0] for part in parts), sum(part[1] for part in parts)


def parallel(*parts):
    """Independent (resistance, variance) parts in parallel, to first order."""
    if not parts:
        raise FitError("a parallel group needs a part")
    total = 1.0 / sum(1.0 / part[0] for part in parts)
    return total, sum((total / part[0]) ** 4 * part[1] for part in parts)


def ratio_sigma(top, bottom):
    """Relative spread of top / bottom, each a (resistance, variance) of independent devices."""
    for name, (value, variance) in (("top", top), ("bottom", bottom)):
        if not (math.isfinite(value) and value > 0 and math.isfinite(variance) and variance >= 0):
            raise FitError(f"the {name} of the ratio, {value!r} Ohm with variance {variance!r}, is not a resistance")
    return math.sqrt(top[1] / top[0] ** 2 + bottom[1] / bottom[0] ** 2)


# ---------------------------------------------------------------- noise

def fit_noise(frequency, density, top=100e3):
    """vn_white, vn_corner and vn_slope of vn^2 = white^2 (1 + (corner/f)^slope) up to top."""
    frequency = _finite("frequency", frequency).astype(float)
    density = _finite("noise density", density).astype(float)
    if frequency.shape != density.shape:
        raise FitError("noise frequency and density points do not match")
    used = frequency <= top
    if used.sum() < 6 or np.any(density[used] <= 0):
        raise FitError("the noise spectrum needs six or more positive points up to the fit's top")
    frequency, power = frequency[used], density[used] ** 2

    def residual(logs):
        white, corner, slope = np.exp(logs)
        return np.log(white ** 2 * (1 + (corner / frequency) ** slope)) - np.log(power)

    start = np.log([math.sqrt(power[-1]), 1e3, 1.0])
    result = least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise FitError(f"the noise fit did not converge: {result.message}")
    white, corner, slope = np.exp(result.x)
    return {"vn_white": white, "vn_corner": corner, "vn_slope": slope}
