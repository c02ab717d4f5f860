"""Settling time and peak of a step response."""

from ludref.columns import paired_columns


def checked_waveform(times, values, start):
    """Return the columns as floats, or raise ValueError for a waveform that can't be read."""
    times, values = paired_columns(times, values, "times", "values")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("times are not in order")
    if not times[0] <= start < times[-1]:
        raise ValueError(f"start {start} lies outside the waveform")
    return times, values


def peak_value(times, values, start):
    """Return the largest value at or after start."""
    times, values = checked_waveform(times, values, start)
    return max(value for time, value in zip(times, values) if time >= start)


def settling_time(times, values, start, band, final=None):
    """Return the time from start until values stay within band of final.

    final defaults to the last sample. The waveform must end settled, so
    a band that the last samples leave raises an error.
    """
    # check the waveform
    times, values = checked_waveform(times, values, start)
    if band <= 0:
        raise ValueError(f"band {band} is not positive")
    if final is None:
        final = values[-1]
    if abs(values[-1] - final) > band:
        raise ValueError("the waveform has not settled by its last sample")

    # find the last sample outside the band
    last_out = None
    for index in range(len(times)):
        if times[index] >= start and abs(values[index] - final) > band:
            last_out = index
    if last_out is None:
        return 0.0

    # interpolate where it crosses into the band
    t0, t1 = times[last_out], times[last_out + 1]
    v0, v1 = values[last_out], values[last_out + 1]
    edge = final + band if v0 > final else final - band
    fraction = 0.0 if v1 == v0 else (edge - v0) / (v1 - v0)
    fraction = min(max(fraction, 0.0), 1.0)
    return t0 + fraction * (t1 - t0) - start


def overshoot(times, values, start, reference):
    """Return how far values rise above reference at or after start.

    The figure is zero when the waveform never rises above reference, so a
    response that approaches from below reads as no overshoot.
    """
    return max(peak_value(times, values, start) - reference, 0.0)


def value_at(times, values, time):
    """Return values interpolated at time."""
    times, values = checked_waveform(times, values, time)
    for index in range(len(times) - 1):
        if times[index] <= time <= times[index + 1]:
            span = times[index + 1] - times[index]
            fraction = 0.0 if span == 0 else (time - times[index]) / span
            return values[index] + fraction * (values[index + 1] - values[index])
    raise ValueError(f"time {time} lies outside the waveform")


def supply_dip(times, supply, tolerance=1e-3):
    """Return the last time at full value before a supply dips, and the time it is back.

    The full value is the supply's last sample. The dip is the first run of
    samples, after the supply has first reached full value, that lie more
    than tolerance (in volts) below it. A supply that never reaches full
    value or never dips raises ValueError.
    """
    times, supply = paired_columns(times, supply, "times", "supply values")
    if tolerance <= 0:
        raise ValueError(f"tolerance {tolerance} is not positive")
    full = supply[-1]
    if full <= 0:
        raise ValueError(f"the supply ends at {full} V")

    # find the first time at full value
    up = next(index for index, value in enumerate(supply) if value >= full - tolerance)

    # find the fall and the return after it
    fall = next((index for index in range(up, len(supply)) if supply[index] < full - tolerance), None)
    if fall is None:
        raise ValueError("the supply never leaves its full value")
    back = next(index for index in range(fall, len(supply)) if supply[index] >= full - tolerance)
    return times[fall - 1], times[back]
