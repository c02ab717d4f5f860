"""Dip and recovery of VREF after a sampling capacitance connects."""

from ludref.columns import paired_columns
from ludref.settling import settling_time

# a settled VREF moves by less than this over the window before the edge
SETTLED_BAND = 1e-4
SETTLED_WINDOW = 2e-6

# The window ends this long before the edge, because the gate's own rise
# couples into VREF before the switch conducts.
EDGE_GUARD = 10e-9

# a connection that moves VREF by less than this never reached it
LEAST_DIP = 1e-3


def read_columns(path, count):
    """Read a wrdata file of count vectors against time; return the times and the count columns."""
    rows = []
    with open(path) as table:
        for number, line in enumerate(table, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise ValueError(f"{path} line {number} has {len(fields)} fields, expected {2 * count}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path} line {number} is not numeric: {line.strip()}") from None
    if not rows:
        raise ValueError(f"{path} holds no data")
    times = [row[0] for row in rows]
    for index in range(1, count):
        if any(row[2 * index] != row[0] for row in rows):
            raise ValueError(f"{path} column {2 * index + 1} is not the time of column 1")
    return times, [[row[2 * index + 1] for row in rows] for index in range(count)]


def rising_edge(times, values, level, after=None):
    """Return the first time after `after` at which values rise through level, interpolated."""
    times, values = paired_columns(times, values, "times", "values")
    for index in range(1, len(times)):
        if after is not None and times[index] < after:
            continue
        earlier, later = values[index - 1], values[index]
        if earlier < level <= later:
            fraction = (level - earlier) / (later - earlier)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    raise ValueError(f"the values never rise through {level}")


def value_before(times, values, edge):
    """Return the last value before edge, after checking that it had settled."""
    end = edge - EDGE_GUARD
    window = [value for time, value in zip(times, values) if end - SETTLED_WINDOW <= time <= end]
    if len(window) < 2:
        raise ValueError(f"fewer than 2 samples in the {SETTLED_WINDOW * 1e6:g} us before the edge")
    if max(window) - min(window) > SETTLED_BAND:
        raise ValueError(f"VREF moved by {(max(window) - min(window)) * 1e3:.3f} mV before the edge, "
                         "so it had not settled")
    return window[-1]


def recovery(times, values, edge):
    """Return the figures of VREF after a discharged capacitance connects at edge.

    The dip is the lowest value from the edge on, and each recovery is the
    time from the edge until VREF stays within its band of the value just
    before the edge, which is read EDGE_GUARD ahead of it. Times are in
    seconds and voltages in volts.
    """
    times, values = paired_columns(times, values, "times", "values")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("times are not in order")
    if not times[0] < edge < times[-1]:
        raise ValueError(f"the edge at {edge} lies outside the waveform")

    # read the settled value and the dip
    before = value_before(times, values, edge)
    dip = min(value for time, value in zip(times, values) if time >= edge)
    if before - dip < LEAST_DIP:
        raise ValueError(f"VREF fell by {(before - dip) * 1e3:.3f} mV after the edge, "
                         "so the capacitance never connected")

    # time both bands against the value before the edge
    return {
        "before": before,
        "dip": dip,
        "recovery_1mv": settling_time(times, values, edge, 1e-3, final=before),
        "recovery_100uv": settling_time(times, values, edge, 1e-4, final=before),
        "final": values[-1],
    }
