import math
import random

import pytest

from ludref.boxtc import box_tc_ppm

TEMPERATURES = [-40 + 5 * index for index in range(34)]


def test_linear_slope_gives_its_tc():
    # 50 ppm/C about 27 C: the box is the slope over the mean
    volts = [0.5 * (1 + 50e-6 * (t - 27)) for t in TEMPERATURES]
    mean = sum(volts) / len(volts)
    expected = 0.5 * 50e-6 * 165 / (mean * 165) * 1e6
    assert box_tc_ppm(TEMPERATURES, volts) == pytest.approx(expected, rel=1e-9)
    assert box_tc_ppm(TEMPERATURES, volts) == pytest.approx(50.0, abs=0.05)


def test_falling_slope_is_positive():
    volts = [0.5 * (1 - 30e-6 * (t - 27)) for t in TEMPERATURES]
    assert box_tc_ppm(TEMPERATURES, volts) == pytest.approx(30.0, abs=0.05)


def test_bow_uses_peak_to_peak():
    # 3.7 mV of bow over 165 C on 500 mV, as the first-order core shows
    volts = [0.5 - 3.7e-3 * ((t - 42.5) / 82.5) ** 2 for t in TEMPERATURES]
    span = max(volts) - min(volts)
    mean = sum(volts) / len(volts)
    assert box_tc_ppm(TEMPERATURES, volts) == pytest.approx(span / mean / 165 * 1e6, rel=1e-9)


def test_order_of_rows_does_not_matter():
    volts = [0.5 + 1e-3 * math.sin(t / 20) for t in TEMPERATURES]
    rows = list(zip(TEMPERATURES, volts))
    forward = box_tc_ppm(*zip(*rows))
    backward = box_tc_ppm(*zip(*reversed(rows)))
    random.Random(7).shuffle(rows)
    shuffled = box_tc_ppm(*zip(*rows))
    assert forward == pytest.approx(backward) == pytest.approx(shuffled)


def test_flat_line_is_zero():
    assert box_tc_ppm([-40, 125], [0.5, 0.5]) == 0.0


@pytest.mark.parametrize(
    "temperatures, volts",
    [
        ([], []),
        ([27], [0.5]),
        ([-40, 125], [0.5]),
        ([-40, -40], [0.5, 0.51]),
        ([-40, 125], [0.5, float("nan")]),
        ([-40, 125], [-0.5, -0.5]),
        ([-40, "hot"], [0.5, 0.5]),
    ],
)
def test_bad_tables_raise(temperatures, volts):
    with pytest.raises(ValueError):
        box_tc_ppm(temperatures, volts)
