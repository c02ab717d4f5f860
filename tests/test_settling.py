import math

import pytest

from ludref.settling import settling_time
from waveforms import exponential


def test_rising_exponential():
    # 0 to 500 mV with tau = 0.5 us settles to 1 mV in tau ln(500)
    times, values = exponential(1e-6, 0.5e-6, 0.5)
    settle = settling_time(times, values, 1e-6, 1e-3, final=0.5)
    assert settle == pytest.approx(0.5e-6 * math.log(500), rel=2e-3)


def test_falling_edge_settles_the_same_way():
    times, values = exponential(1e-6, 0.5e-6, 0.0, initial=0.5)
    settle = settling_time(times, values, 1e-6, 1e-3, final=0.0)
    assert settle == pytest.approx(0.5e-6 * math.log(500), rel=2e-3)


def test_time_counts_from_start():
    times, values = exponential(4e-6, 0.25e-6, 0.5)
    settle = settling_time(times, values, 4e-6, 1e-3, final=0.5)
    assert settle == pytest.approx(0.25e-6 * math.log(500), rel=2e-3)


def test_ringing_uses_the_last_exit():
    # a decaying ring around 500 mV leaves the band for the last time near
    # the peak where the envelope falls to 1 mV
    tau = 1e-6
    period = 1e-6
    times = [20e-6 * index / 40000 for index in range(40001)]
    values = [0.5 - 0.5 * math.exp(-t / tau) * math.cos(2 * math.pi * t / period) for t in times]
    settle = settling_time(times, values, 0.0, 1e-3, final=0.5)
    envelope = tau * math.log(500)
    assert envelope - period / 2 <= settle <= envelope + 1e-9
    assert settle > 0.8 * envelope


def test_default_final_is_last_sample():
    times, values = exponential(1e-6, 0.5e-6, 0.5, stop=30e-6, points=30001)
    assert settling_time(times, values, 1e-6, 1e-3) == pytest.approx(
        settling_time(times, values, 1e-6, 1e-3, final=values[-1])
    )


def test_already_settled_is_zero():
    assert settling_time([0, 1e-6, 2e-6], [0.5, 0.5, 0.5], 0.0, 1e-3) == 0.0


@pytest.mark.parametrize(
    "times, values, start, band, final",
    [
        ([], [], 0.0, 1e-3, None),
        ([0.0], [0.5], 0.0, 1e-3, None),
        ([0.0, 1e-6], [0.5], 0.0, 1e-3, None),
        ([0.0, 2e-6, 1e-6], [0.0, 0.5, 0.5], 0.0, 1e-3, None),
        ([0.0, 1e-6, 2e-6], [0.0, 0.5, 0.5], 0.0, 0.0, None),
        ([0.0, 1e-6, 2e-6], [0.0, 0.5, 0.5], 5e-6, 1e-3, None),
        ([0.0, 1e-6, 2e-6], [0.0, 0.5, 0.45], 0.0, 1e-3, 0.5),
        ([0.0, 1e-6, 2e-6], [0.0, float("nan"), 0.5], 0.0, 1e-3, None),
    ],
)
def test_bad_waveforms_raise(times, values, start, band, final):
    with pytest.raises(ValueError):
        settling_time(times, values, start, band, final)
