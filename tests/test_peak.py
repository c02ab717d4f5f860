import math

import pytest

from ludref.settling import peak_value
from waveforms import BAD_WAVEFORMS, exponential, second_order


def test_underdamped_step_peaks_at_its_overshoot():
    # zeta = 0.5 overshoots by exp(-pi zeta / sqrt(1 - zeta^2)), 16.3 %
    times, values = second_order(0.5, 1e6, 0.5)
    expected = 0.5 * (1 + math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25)))
    assert peak_value(times, values, 1e-6) == pytest.approx(expected, abs=20e-6)
    assert peak_value(times, values, 1e-6) == pytest.approx(0.5815, abs=0.5e-3)


def test_monotonic_rise_peaks_at_its_end():
    times, values = exponential(0.0, 1e-6, 0.5, points=201)
    assert peak_value(times, values, 0.0) == pytest.approx(values[-1])


@pytest.mark.parametrize(
    "values",
    [[0.0, 0.61, 0.5, 0.55, 0.5], [0.0, 0.55, 0.5, 0.61, 0.5]],
)
def test_higher_of_two_peaks_in_either_order(values):
    times = [index * 1e-6 for index in range(len(values))]
    assert peak_value(times, values, 0.0) == 0.61


def test_samples_before_start_are_ignored():
    # a glitch during the supply ramp, before EN rises, is not the wake peak
    times = [index * 1e-6 for index in range(6)]
    values = [0.0, 0.9, 0.0, 0.3, 0.52, 0.5]
    assert peak_value(times, values, 2e-6) == 0.52
    assert peak_value(times, values, 0.0) == 0.9


def test_peak_is_the_largest_value_not_the_largest_swing():
    times = [index * 1e-6 for index in range(5)]
    values = [0.0, -0.7, 0.4, 0.3, 0.35]
    assert peak_value(times, values, 0.0) == 0.4


@pytest.mark.parametrize("times, values, start", BAD_WAVEFORMS + [([0.0], [0.5], 0.0)])
def test_bad_waveforms_raise(times, values, start):
    with pytest.raises(ValueError):
        peak_value(times, values, start)
