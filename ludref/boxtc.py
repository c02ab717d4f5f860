"""Box-method temperature coefficient."""

from ludref.columns import paired_columns


def box_tc_ppm(temperatures, voltages):
    """Return (Vmax - Vmin) / (Vmean x (Tmax - Tmin)) in ppm/C."""
    # check the table
    temperatures, voltages = paired_columns(temperatures, voltages, "temperatures", "voltages")
    if len(set(temperatures)) != len(temperatures):
        raise ValueError("a temperature appears twice")
    span = max(temperatures) - min(temperatures)
    mean = sum(voltages) / len(voltages)
    if mean <= 0:
        raise ValueError(f"mean voltage {mean} is not positive")

    return (max(voltages) - min(voltages)) / (mean * span) * 1e6
