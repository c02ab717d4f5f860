import math

import pytest

from ludref.settling import overshoot, supply_dip, value_at
from waveforms import BAD_WAVEFORMS, exponential, second_order


def test_underdamped_step_overshoots_by_its_known_fraction():
    # zeta = 0.5 overshoots 500 mV by exp(-pi zeta / sqrt(1 - zeta^2)), 81.5 mV
    times, values = second_order(0.5, 1e6, 0.5)
    expected = 0.5 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25))
    assert overshoot(times, values, 1e-6, 0.5) == pytest.approx(expected, abs=20e-6)
    assert overshoot(times, values, 1e-6, 0.5) == pytest.approx(0.0815, abs=0.5e-3)


def test_overshoot_is_measured_from_the_reference_not_from_zero():
    times, values = second_order(0.5, 1e6, 0.5)
    peak = overshoot(times, values, 1e-6, 0.0)
    assert overshoot(times, values, 1e-6, 0.45) == pytest.approx(peak - 0.45)


def test_rise_from_below_has_no_overshoot():
    times, values = exponential(1e-6, 0.5e-6, 0.5)
    assert overshoot(times, values, 1e-6, values[-1]) == 0.0
    assert overshoot(times, values, 1e-6, 0.6) == 0.0


@pytest.mark.parametrize(
    "values",
    [[0.0, 0.52, 0.5, 0.51, 0.5], [0.0, 0.51, 0.5, 0.52, 0.5]],
)
def test_higher_of_two_peaks_in_either_order(values):
    times = [index * 1e-6 for index in range(len(values))]
    assert overshoot(times, values, 0.0, 0.5) == pytest.approx(0.02)


def test_peak_before_start_is_ignored():
    times = [index * 1e-6 for index in range(6)]
    values = [0.0, 0.9, 0.0, 0.3, 0.503, 0.5]
    assert overshoot(times, values, 2e-6, 0.5) == pytest.approx(0.003)


@pytest.mark.parametrize("times, values, start", BAD_WAVEFORMS)
def test_bad_waveforms_raise(times, values, start):
    with pytest.raises(ValueError):
        overshoot(times, values, start, 0.5)


def test_value_at_interpolates():
    assert value_at([0.0, 1e-6, 2e-6], [0.0, 0.4, 0.5], 1.5e-6) == pytest.approx(0.45)
    assert value_at([0.0, 1e-6, 2e-6], [0.0, 0.4, 0.5], 1e-6) == pytest.approx(0.4)
    with pytest.raises(ValueError):
        value_at([0.0, 1e-6, 2e-6], [0.0, 0.4, 0.5], 3e-6)


def dip(full, fall, low, back_edge, stop=90e-6, step=0.1e-6):
    """A 10 us ramp, a 1 us fall at fall, 10 us at low, and a return in back_edge."""
    points = round(stop / step) + 1
    corners = [(0.0, 0.0), (10e-6, full), (fall, full), (fall + 1e-6, low),
               (fall + 11e-6, low), (fall + 11e-6 + back_edge, full), (stop, full)]
    times = sorted({index * step for index in range(points)} | {time for time, _ in corners})
    values = []
    for time in times:
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if t0 <= time <= t1:
                values.append(v0 + (v1 - v0) * (time - t0) / (t1 - t0))
                break
    return times, values


@pytest.mark.parametrize("back_edge", [1e-6, 10e-6])
def test_supply_dip_finds_the_fall_and_the_return(back_edge):
    times, values = dip(3.3, 40e-6, 0.3, back_edge)
    fall, back = supply_dip(times, values)
    assert fall == pytest.approx(40e-6, abs=1e-12)
    assert back == pytest.approx(51e-6 + back_edge, abs=1e-12)


def test_supply_dip_ignores_the_first_ramp():
    times, values = dip(2.7, 30e-6, 0.3, 1e-6)
    fall, back = supply_dip(times, values)
    assert fall == pytest.approx(30e-6, abs=1e-12)
    assert back > fall


def test_supply_without_a_dip_raises():
    times = [index * 1e-6 for index in range(30)]
    values = [min(3.3, 0.33 * index) for index in range(30)]
    with pytest.raises(ValueError):
        supply_dip(times, values)


@pytest.mark.parametrize(
    "times, values",
    [
        ([], []),
        ([0.0, 1e-6, 2e-6], [3.3, 0.3]),
        ([0.0, 1e-6, 2e-6], [3.3, float("nan"), 3.3]),
        ([0.0, 1e-6, 2e-6], [0.0, 0.0, 0.0]),
    ],
)
def test_bad_supplies_raise(times, values):
    with pytest.raises(ValueError):
        supply_dip(times, values)
