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
