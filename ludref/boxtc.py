"""Box-method temperature coefficient."""

import math


def box_tc_ppm(temperatures, voltages):
    """Return (Vmax - Vmin) / (Vmean x (Tmax - Tmin)) in ppm/C."""
    temperatures = [float(value) for value in temperatures]
    voltages = [float(value) for value in voltages]

    # check the table
    if len(temperatures) != len(voltages):
        raise ValueError(f"{len(temperatures)} temperatures against {len(voltages)} voltages")
    if len(temperatures) < 2:
        raise ValueError("a box TC needs at least two temperatures")
    for value in temperatures + voltages:
        if not math.isfinite(value):
            raise ValueError(f"non-finite value {value} in the table")
    if len(set(temperatures)) != len(temperatures):
        raise ValueError("a temperature appears twice")
    span = max(temperatures) - min(temperatures)
    mean = sum(voltages) / len(voltages)
    if mean <= 0:
        raise ValueError(f"mean voltage {mean} is not positive")

    return (max(voltages) - min(voltages)) / (mean * span) * 1e6
