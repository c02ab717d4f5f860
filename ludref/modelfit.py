"""Parameter fit of the Ludref model from block runs."""

import math

import numpy as np
from scipy import signal
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
TNOM = 27.0
I0 = 1e-6
Q1_UNITS = 8
Q2_UNITS = 92

# every segment of the trim string R5 is this many rppd units in parallel
R5_PARALLEL = 2

# npn13G2's collector-substrate junction (eais and xii of the PDK card)
SUBSTRATE_GAP = 1.12
SUBSTRATE_EXPONENT = 3.3
LEAST_CURRENT = 1e-15


class FitError(ValueError):
    """A fit got input that it cannot use, or did not converge."""


def _columns(*columns, least=3):
    arrays = [np.asarray(column, dtype=float).ravel() for column in columns]
    size = arrays[0].size
    if any(array.size != size for array in arrays):
        raise FitError("columns differ in length: " + ", ".join(str(array.size) for array in arrays))
    if size < least:
        raise FitError(f"{size} points, at least {least} are needed")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise FitError("a column holds a value that is not a finite number")
    return arrays


def _spans_range(celsius, least_span=100.0):
    if np.ptp(celsius) < least_span:
        raise FitError(f"temperatures span {np.ptp(celsius):.0f} C, at least {least_span:.0f} C are needed")


def thermal_voltage(celsius):
    return BOLTZMANN * (np.asarray(celsius, dtype=float) + KELVIN) / CHARGE


def substrate_leakage(law, celsius):
    """Leakage of one unit's collector-substrate junction, lost from the unit's current."""
    ratio = (np.asarray(celsius, dtype=float) + KELVIN) / (TNOM + KELVIN)
    thermal = thermal_voltage(celsius)
    return law["ISUB"] * ratio ** law["XTI_SUB"] * np.exp(law["EG_SUB"] * (ratio - 1) / thermal)


def vbe_unit(law, current, celsius):
    """V_BE of one npn13G2 unit, as the model computes it.

    TNF scales the whole junction voltage, as the emission coefficient of
    the PDK's VBIC card does, and not only its current term.
    """
    kelvin = np.asarray(celsius, dtype=float) + KELVIN
    nominal = TNOM + KELVIN
    thermal = thermal_voltage(celsius)
    junction = np.maximum(np.asarray(current, dtype=float) - substrate_leakage(law, celsius), LEAST_CURRENT)
    log_ratio = np.log(junction / I0)
    return ((1 + law["TNF"] * (kelvin - nominal))
            * (law["VG"] * (1 - kelvin / nominal) + law["VBE0"] * kelvin / nominal
               - law["ETA"] * thermal * np.log(kelvin / nominal) + law["NF"] * thermal * log_ratio)
            + law["CLOG"] * thermal * log_ratio ** 2)


def resistor_scale(law, celsius):
    delta = np.asarray(celsius, dtype=float) - TNOM
    return 1 + law["RU_TC1"] * delta + law["RU_TC2"] * delta ** 2


def quadratic(celsius, values):
    """Fit value = c0 + c1 (T - TNOM) + c2 (T - TNOM)^2; return c0, c1, c2 and the largest residual."""
    celsius, values = _columns(celsius, values)
    _spans_range(celsius)
    delta = celsius - TNOM
    c2, c1, c0 = np.polyfit(delta, values, 2)
    residual = values - (c0 + c1 * delta + c2 * delta ** 2)
    return float(c0), float(c1), float(c2), float(np.max(np.abs(residual)))


def fit_string(celsius, codes, ohms):
    """Fit the trim string, R(tap) = RU(T) (TAP_BASE + code) / R5_PARALLEL, to the resistance at each tap.

    RU is one rppd unit, the unit of R1, R2 and RC in the core, and each
    segment of the string holds R5_PARALLEL of them in parallel.
    """
    celsius, codes, ohms = _columns(celsius, codes, ohms, least=6)
    _spans_range(celsius)
    if np.ptp(codes) < 8:
        raise FitError("the taps span fewer than 8 codes")
    if np.any(ohms <= 0):
        raise FitError("a tap resistance is not positive")

    # step and base at every temperature, then the unit's temperature law
    temperatures = np.unique(celsius)
    steps, bases = [], []
    for temperature in temperatures:
        pick = celsius == temperature
        if np.ptp(codes[pick]) < 8:
            raise FitError(f"the taps at {temperature} C span fewer than 8 codes")
        step, offset = np.polyfit(codes[pick], ohms[pick], 1)
        steps.append(step * R5_PARALLEL)
        bases.append(offset / step)
    ru, tc1, tc2, _ = quadratic(temperatures, steps)
    law = {"RU": ru, "RU_TC1": tc1 / ru, "RU_TC2": tc2 / ru, "TAP_BASE": float(np.mean(bases))}
    predicted = law["RU"] / R5_PARALLEL * resistor_scale(law, celsius) * (law["TAP_BASE"] + codes)
    law["residual_ohm"] = float(np.max(np.abs(predicted - ohms)))
    return law


def fit_core(celsius, y1_current, y1_volts, y2_current, y2_volts, string, rc_units=0.0):
    """Fit the unit V_BE law and the R1, R2 and RC unit counts to the core's port curves.

    Q1 (Q1_UNITS units) and the RC string share y1_current at Y1. R2 from
    Y2 to VSS and R1 in series with Q2 (Q2_UNITS units) share y2_current at
    Y2. Every resistor follows the trim string's unit law, so the counts
    are in its units. rc_units is the drawn RC count, which the fit starts
    from and refines like R1 and R2, and 0 means that the core has no RC.
    The substrate leakage ISUB is fitted with the junction's gap and
    exponent held at the PDK's values.
    """
    celsius, y1_current, y1_volts, y2_current, y2_volts = _columns(
        celsius, y1_current, y1_volts, y2_current, y2_volts, least=12)
    _spans_range(celsius)
    if np.any(y1_current <= 0) or np.any(y2_current <= 0):
        raise FitError("a forced core current is not positive")
    if not rc_units >= 0:
        raise FitError(f"the RC count {rc_units} is negative")
    unit = string["RU"] * resistor_scale(string, celsius)

    # fit the leakage as ln(ISUB / 1 fA), so that it stays positive
    names = ["VG", "VBE0", "ETA", "NF", "TNF", "CLOG", "R1_UNITS", "R2_UNITS", "ISUB_LOG"]
    start = [1.0, 0.66, 3.0, 1.0, 0.0, 0.0, 100.0, 470.0, 0.0]
    if rc_units > 0:
        names.append("RC_UNITS")
        start.append(float(rc_units))

    def unpack(vector):
        law = dict(zip(names, vector))
        law["ISUB"] = 1e-15 * float(np.exp(law.pop("ISUB_LOG")))
        law.update(EG_SUB=SUBSTRATE_GAP, XTI_SUB=SUBSTRATE_EXPONENT)
        law.setdefault("RC_UNITS", 0.0)
        return law

    def residuals(vector):
        law = unpack(vector)
        q1 = y1_current - y1_volts * rc_conductance(law, unit)
        y1 = y1_volts - vbe_unit(law, np.clip(q1, 1e-13, None) / Q1_UNITS, celsius)
        r1 = law["R1_UNITS"] * unit
        r2 = law["R2_UNITS"] * unit
        ptat = np.clip(y2_current - y2_volts / r2, 1e-13, None)
        y2 = y2_volts - r1 * ptat - vbe_unit(law, ptat / Q2_UNITS, celsius)
        return np.concatenate([y1, y2]) * 1e3

    result = least_squares(residuals, start, x_scale="jac", max_nfev=2000)
    if not result.success:
        raise FitError(f"the core fit did not converge: {result.message}")
    law = unpack(result.x)
    law["residual_mv"] = float(np.max(np.abs(residuals(result.x))))
    return law


def rc_conductance(law, unit):
    """Conductance of the RC string, 0 where the core has none."""
    if law["RC_UNITS"] < 0:
        raise FitError(f"the RC count {law['RC_UNITS']} is negative")
    return 1 / (law["RC_UNITS"] * unit) if law["RC_UNITS"] > 0 else np.zeros_like(unit)


def core_solution(law, celsius):
    """Solve the core loop for I = I_R1 + I_R2; return I, V(Y2) and I_R1, as the model does."""
    celsius = np.atleast_1d(np.asarray(celsius, dtype=float))
    unit = law["RU"] * resistor_scale(law, celsius)
    r1 = law["R1_UNITS"] * unit
    r2 = law["R2_UNITS"] * unit
    conductance = rc_conductance(law, unit)
    delta = celsius - TNOM
    r3 = law["R3"] * (1 + law["R3_TC1"] * delta + law["R3_TC2"] * delta ** 2)
    offset = law["VOFF"] + law["VOFF_TC1"] * delta + law["VOFF_TC2"] * delta ** 2
    copy = law["KC"] * (1 + law["KC_TC1"] * delta + law["KC_TC2"] * delta ** 2)

    # the model's six passes, the first without the RC share of Q1's current
    def y2_of(ptat):
        current_r2 = 0.7 / r2
        y1 = np.zeros_like(ptat)
        for _ in range(6):
            total = ptat + current_r2
            q1 = np.maximum((law["K1"] + copy) * total - y1 * conductance, 1e-12)
            y1 = vbe_unit(law, q1 / Q1_UNITS, celsius)
            y2 = y1 - law["KX"] * total * r3 - offset
            current_r2 = np.maximum(y2 / r2, 1e-12)
        return ptat + current_r2, y2

    # bisect on ln(I_R1), whose residual falls monotonically
    low = np.full(celsius.shape, math.log(1e-9))
    high = np.full(celsius.shape, math.log(1e-4))
    for _ in range(80):
        middle = 0.5 * (low + high)
        ptat = np.exp(middle)
        _, y2 = y2_of(ptat)
        residual = y2 - ptat * r1 - vbe_unit(law, ptat / Q2_UNITS, celsius)
        low = np.where(residual > 0, middle, low)
        high = np.where(residual > 0, high, middle)
    ptat = np.exp(0.5 * (low + high))
    total, y2 = y2_of(ptat)
    return total, y2, ptat


def vref(law, celsius, code, vdd):
    """Settled VREF of the model at a temperature, code and supply.

    IOUT = K2 I flows through TAP_BASE + code segments of RU / R5_PARALLEL.
    """
    total, _, _ = core_solution(law, celsius)
    segment = law["RU"] / R5_PARALLEL * resistor_scale(law, np.atleast_1d(np.asarray(celsius, dtype=float)))
    return (law["K2"] * total * (law["TAP_BASE"] + code) * segment
            * (1 + law["LINE"] * (vdd - law["VDD0"])))


def fit_copy(celsius, ratios):
    """Fit a copy's ratio to I2 as K (1 + TC1 (T - TNOM) + TC2 (T - TNOM)^2).

    Returns K, TC1, TC2 and the spread of the ratios from least to largest.
    """
    celsius, ratios = _columns(celsius, ratios)
    if np.any(ratios <= 0):
        raise FitError("a copy is not positive, so its source is off")
    c0, c1, c2, _ = quadratic(celsius, ratios)
    return c0, c1 / c0, c2 / c0, float(np.ptp(ratios))


def fit_line(law, ends, supplies, code=16):
    """Fit LINE, the relative change of VREF a volt, from the mirror and DVCC at two supplies."""
    low, high = supplies
    if not high > low:
        raise FitError(f"supplies {low} and {high} are not in rising order")
    settled = []
    for index in range(2):
        values = {}
        for name in ("K1", "KC", "K2", "KX", "offset"):
            column = np.asarray(ends[name], dtype=float).ravel()
            if column.size != 2 or not np.all(np.isfinite(column)):
                raise FitError(f"{name} needs one finite value at each supply")
            values[name] = column[index]
        trial = dict(law, K1=values["K1"], KC=values["KC"], K2=values["K2"], KX=values["KX"],
                     VOFF=values["offset"], VOFF_TC1=0.0, VOFF_TC2=0.0, LINE=0.0, VDD0=low)
        settled.append(float(vref(trial, TNOM, code, low)[0]))
    return (settled[1] - settled[0]) / ((high - low) * 0.5 * (settled[0] + settled[1]))


ONSET_STAGES = 2


def wake_response(law, elapsed):
    """Unit step response of the model's wake: onset lags, a second-order stage and a kick stage."""
    elapsed = np.asarray(elapsed, dtype=float)
    scale = 1e6
    tau = law["TAU_ON"] * scale
    omega = 2 * math.pi * law["F0"] / scale
    kick_tau = law["TAU_KICK"] * scale
    numerator = np.polymul([omega ** 2], [kick_tau * (1 + law["KICK"]), 1.0])
    denominator = [1.0]
    for _ in range(ONSET_STAGES):
        denominator = np.polymul(denominator, [tau, 1.0])
    denominator = np.polymul(denominator, [1.0, 2 * law["ZETA"] * omega, omega ** 2])
    denominator = np.polymul(denominator, [kick_tau, 1.0])
    times = np.clip(elapsed, 0, None) * scale
    grid = np.linspace(0, max(times.max(), 1.0), 4001)
    _, response = signal.step(signal.lti(numerator, denominator), T=grid)
    return np.interp(times, grid, response)


WAKE_NAMES = ["TAU_ON", "F0", "ZETA", "KICK", "TAU_KICK"]
WAKE_STARTS = [
    [0.2e-6, 500e3, 0.8, 0.3, 0.5e-6],
    [0.2e-6, 1e6, 1.5, 0.5, 0.4e-6],
    [0.2e-6, 300e3, 0.4, 0.01, 0.5e-6],
    [0.3e-6, 800e3, 1.2, 0.5, 1.0e-6],
    [0.1e-6, 200e3, 0.6, 0.1, 2.0e-6],
]


def fit_wake(times, values, start, window=15e-6):
    """Fit the wake parameters to a waveform whose EN edge is at start."""
    times, values = _columns(times, values, least=20)
    if np.any(np.diff(times) < 0):
        raise FitError("times are not in order")
    if not times[0] <= start < times[-1]:
        raise FitError(f"the EN edge at {start} lies outside the waveform")
    final = values[-1]
    if abs(final) < 1e-3:
        raise FitError("the waveform ends near 0 V, so it never woke")
    pick = (times >= start) & (times <= start + window)
    if pick.sum() < 20:
        raise FitError("fewer than 20 samples after the EN edge")
    grid = np.linspace(0, min(window, times[-1] - start), 1501)
    normalised = np.interp(grid + start, times, values) / final

    # weigh the part after the peak three times, because it sets the settling time
    weights = np.where(grid >= grid[np.argmax(normalised)], 3.0, 1.0)

    def residuals(vector):
        return (wake_response(dict(zip(WAKE_NAMES, np.exp(vector))), grid) - normalised) * weights

    best = None
    for start_values in WAKE_STARTS:
        result = least_squares(residuals, np.log(start_values), max_nfev=300)
        if best is None or result.cost < best.cost:
            best = result
    law = dict(zip(WAKE_NAMES, (float(value) for value in np.exp(best.x))))
    law["residual_pct"] = float(np.max(np.abs(residuals(best.x) / weights))) * 100
    return law
