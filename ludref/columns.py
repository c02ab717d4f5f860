"""Checks shared by the measurements."""

import math


def paired_columns(xs, ys, x_name, y_name, least=2):
    """Return two equal-length lists of finite floats, or raise ValueError."""
    xs = [float(value) for value in xs]
    ys = [float(value) for value in ys]
    if len(xs) != len(ys):
        raise ValueError(f"{len(xs)} {x_name} against {len(ys)} {y_name}")
    if len(xs) < least:
        raise ValueError(f"at least {least} {x_name} are needed, got {len(xs)}")
    for value in xs + ys:
        if not math.isfinite(value):
            raise ValueError(f"non-finite value {value} among the {x_name} and {y_name}")
    return xs, ys
