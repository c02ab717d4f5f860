"""Trim-code search over a table of code and VREF."""

import math

CODES = 32
NOMINAL_CODE = 16
TAP_BASE = 184


def _table(codes, voltages):
    codes = list(codes)
    voltages = [float(value) for value in voltages]
    if len(codes) != len(voltages):
        raise ValueError(f"{len(codes)} codes against {len(voltages)} voltages")
    if not codes:
        raise ValueError("the trim table is empty")
    table = {}
    for code, voltage in zip(codes, voltages):
        if isinstance(code, bool) or int(code) != code or not 0 <= code < CODES:
            raise ValueError(f"code {code} is not a whole number from 0 to {CODES - 1}")
        if not math.isfinite(voltage):
            raise ValueError(f"non-finite VREF {voltage} at code {code}")
        if int(code) in table:
            raise ValueError(f"code {code} appears twice")
        table[int(code)] = voltage
    return table


def choose_code(codes, voltages, target):
    """Return the code whose VREF lies nearest target; the lower code wins a tie."""
    table = _table(codes, voltages)
    return min(sorted(table), key=lambda code: abs(table[code] - target))


def guess_code(vref_nominal, target):
    """Return the code that a string with ideal taps would choose, from VREF at code 16.

    VREF at a code is proportional to TAP_BASE + code units of the string.
    """
    vref_nominal = float(vref_nominal)
    if not math.isfinite(vref_nominal) or vref_nominal <= 0:
        raise ValueError(f"VREF at code {NOMINAL_CODE} is {vref_nominal}, which cannot be trimmed")
    code = round((TAP_BASE + NOMINAL_CODE) * target / vref_nominal) - TAP_BASE
    return min(max(code, 0), CODES - 1)


def end_step_and_range(codes, voltages):
    """Return the mean step and the half span from codes 0, 16 and 31 alone.

    The mean of the 31 steps is the span between the end codes over 31, so
    the other codes are not needed for either figure.
    """
    table = _table(codes, voltages)
    missing = [code for code in (0, NOMINAL_CODE, CODES - 1) if code not in table]
    if missing:
        raise ValueError(f"codes {missing} are missing from the table")
    span = table[CODES - 1] - table[0]
    return span / (CODES - 1), span / 2 / table[NOMINAL_CODE] * 100


def step_and_range(codes, voltages):
    """Return the mean step and the half span over VREF at code 16, in % of it."""
    table = _table(codes, voltages)
    missing = sorted(set(range(CODES)) - set(table))
    if missing:
        raise ValueError(f"codes {missing} are missing from the table")
    span = table[CODES - 1] - table[0]
    step = span / (CODES - 1)
    return step, span / 2 / table[NOMINAL_CODE] * 100
