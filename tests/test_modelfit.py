"""Model fit against data made from known parameters."""

import math

import numpy as np
import pytest

from ludref import modelfit as fit

STRING = {"RU": 738.0, "RU_TC1": 6.4e-5, "RU_TC2": 3.6e-7, "TAP_BASE": 184.0}
LAW = {"VG": 0.98, "VBE0": 0.665, "ETA": 4.1, "NF": 1.025, "TNF": 1.7e-4, "CLOG": 2.6e-4,
       "ISUB": 0.8e-15, "EG_SUB": 1.12, "XTI_SUB": 3.3, "R1_UNITS": 106.0, "R2_UNITS": 470.0}
LOOP = {"R3": 199.0, "R3_TC1": 1.3e-4, "R3_TC2": 3.9e-7, "K1": 3.0, "K2": 2.0, "KX": 1.0,
        "VOFF": 0.0, "VOFF_TC1": 0.0, "VOFF_TC2": 0.0, "LINE": 0.0, "VDD0": 3.3,
        "RC_UNITS": 0.0, "KC": 0.0, "KC_TC1": 0.0, "KC_TC2": 0.0}
CURVED = {"R1_UNITS": 100.0, "R2_UNITS": 444.0, "RC_UNITS": 170.0, "KC": 0.507, "KC_TC1": -5e-5, "KC_TC2": 1e-8}
TEMPERATURES = np.arange(-40.0, 126.0, 15.0)
SCALES = np.linspace(0.55, 1.6, 8)


def whole_law(**changes):
    law = dict(STRING, **LAW, **LOOP)
    law.update(changes)
    return law


def core_ports(law):
    """Port curves of the core, Y2's from chosen PTAT currents so that no solve is needed."""
    celsius = np.repeat(TEMPERATURES, SCALES.size)
    scale = np.tile(SCALES, TEMPERATURES.size)
    unit = law["RU"] * fit.resistor_scale(law, celsius)
    y1 = fit.vbe_unit(law, scale * 9.9e-6 / fit.Q1_UNITS, celsius)
    y1_current = scale * 9.9e-6 + y1 * fit.rc_conductance(law, unit)
    ptat = scale * 1.4e-6
    y2 = law["R1_UNITS"] * unit * ptat + fit.vbe_unit(law, ptat / fit.Q2_UNITS, celsius)
    y2_current = ptat + y2 / (law["R2_UNITS"] * unit)
    return celsius, y1_current, y1, y2_current, y2


def string_taps(law):
    celsius = np.repeat(TEMPERATURES, 32)
    codes = np.tile(np.arange(32.0), TEMPERATURES.size)
    ohms = law["RU"] / fit.R5_PARALLEL * fit.resistor_scale(law, celsius) * (law["TAP_BASE"] + codes)
    return celsius, codes, ohms


def test_quadratic_returns_its_coefficients():
    print("fitting a known quadratic")
    values = 2.0 - 3e-3 * (TEMPERATURES - 27) + 4e-6 * (TEMPERATURES - 27) ** 2
    c0, c1, c2, residual = fit.quadratic(TEMPERATURES, values)
    assert c0 == pytest.approx(2.0, rel=1e-9)
    assert c1 == pytest.approx(-3e-3, rel=1e-9)
    assert c2 == pytest.approx(4e-6, rel=1e-9)
    assert residual < 1e-12


@pytest.mark.parametrize("celsius, values", [
    ([27, 28, 29, 30], [1, 2, 3, 4]),
    ([-40, 27], [1, 2]),
    ([-40, 27, 125], [1, float("nan"), 3]),
    ([-40, 27, 125], [1, 2]),
    ([-40, "x", 125], [1, 2, 3]),
])
def test_quadratic_refuses_bad_tables(celsius, values):
    print(f"refusing {celsius} against {values}")
    with pytest.raises(ValueError):
        fit.quadratic(celsius, values)


def test_string_fit_returns_unit_and_base():
    print("fitting a known trim string")
    law = fit.fit_string(*string_taps(STRING))
    assert law["RU"] == pytest.approx(738.0, rel=1e-6)
    assert law["RU_TC1"] == pytest.approx(6.4e-5, rel=1e-4)
    assert law["RU_TC2"] == pytest.approx(3.6e-7, rel=1e-3)
    assert law["TAP_BASE"] == pytest.approx(184.0, abs=1e-6)


def test_string_fit_reads_the_unit_from_paired_segments():
    print("fitting a string of 369 Ohm segments, two 738 Ohm units in parallel")
    celsius = np.repeat([-40.0, 27.0, 125.0], 32)
    codes = np.tile(np.arange(32.0), 3)
    ohms = 369.0 * (184.0 + codes)
    law = fit.fit_string(celsius, codes, ohms)
    assert fit.R5_PARALLEL == 2
    assert law["RU"] == pytest.approx(738.0, rel=1e-9)
    assert law["TAP_BASE"] == pytest.approx(184.0, abs=1e-9)
    assert law["residual_ohm"] < 1e-6


def test_string_fit_keeps_a_falling_resistance():
    print("fitting a string whose resistance falls with temperature")
    law = fit.fit_string(*string_taps(dict(STRING, RU_TC1=-2e-4)))
    assert law["RU_TC1"] == pytest.approx(-2e-4, rel=1e-4)


def test_string_fit_refuses_a_negative_tap():
    celsius, codes, ohms = string_taps(STRING)
    ohms[5] = -1.0
    with pytest.raises(ValueError):
        fit.fit_string(celsius, codes, ohms)


def test_core_fit_returns_counts_and_vbe_law():
    print("fitting core port curves made from known parameters")
    law = whole_law()
    result = fit.fit_core(*core_ports(law), STRING)
    assert result["R1_UNITS"] == pytest.approx(106.0, rel=2e-3)
    assert result["R2_UNITS"] == pytest.approx(470.0, rel=2e-3)
    assert result["NF"] == pytest.approx(1.025, rel=2e-3)
    assert result["residual_mv"] < 0.01
    for celsius in (-40.0, 27.0, 125.0):
        assert fit.vbe_unit(result, 2.5e-6, celsius) == pytest.approx(
            fit.vbe_unit(law, 2.5e-6, celsius), abs=20e-6)


def test_substrate_leakage_at_known_temperatures():
    print("evaluating 1 fA of substrate leakage at 27, 85 and 125 C")
    law = {"ISUB": 1e-15, "EG_SUB": 1.12, "XTI_SUB": 3.3}
    assert fit.substrate_leakage(law, 27.0) == pytest.approx(1e-15, rel=1e-12)
    assert fit.substrate_leakage(law, 85.0) == pytest.approx(1.989e-12, rel=1e-3)
    assert fit.substrate_leakage(law, 125.0) == pytest.approx(1.081e-10, rel=1e-3)


@pytest.mark.parametrize("celsius", [-40.0, 27.0, 125.0])
@pytest.mark.parametrize("current", [15e-9, 0.76e-6])
def test_tnf_scales_the_whole_junction_voltage(celsius, current):
    print(f"scaling V_BE at {current:.2e} A and {celsius:.0f} C by its TNF")
    plain = dict(LAW, CLOG=0.0, ISUB=0.0, TNF=0.0)
    scaled = dict(plain, TNF=1.7e-4)
    ratio = fit.vbe_unit(scaled, current, celsius) / fit.vbe_unit(plain, current, celsius)
    assert ratio == pytest.approx(1 + 1.7e-4 * (celsius - 27), rel=1e-12)


@pytest.mark.parametrize("celsius", [-40.0, 85.0, 125.0])
def test_leakage_is_taken_from_the_unit_current(celsius):
    print(f"checking that the junction at {celsius:.0f} C sees the current less the leakage")
    dry = dict(LAW, ISUB=0.0)
    leak = fit.substrate_leakage(LAW, celsius)
    for current in (15e-9, 0.76e-6):
        assert fit.vbe_unit(LAW, current + leak, celsius) == pytest.approx(
            fit.vbe_unit(dry, current, celsius), abs=1e-12)


def test_leakage_lowers_a_q2_unit_when_hot():
    print("comparing V_BE of a 15 nA unit with and without 0.8 fA of leakage")
    dry = dict(LAW, ISUB=0.0)
    cold = fit.vbe_unit(LAW, 15e-9, -40.0) - fit.vbe_unit(dry, 15e-9, -40.0)
    hot = fit.vbe_unit(LAW, 15e-9, 125.0) - fit.vbe_unit(dry, 15e-9, 125.0)
    assert abs(cold) < 1e-9

    # 86.5 pA out of 15 nA at 125 C, about 0.2 mV below the dry unit
    assert -0.25e-3 < hot < -0.17e-3


@pytest.mark.parametrize("tnf", [1.68e-4, 3.36e-4])
def test_core_fit_returns_the_device_temperature_law(tnf):
    print(f"fitting core port curves made with VG 1.06 V, ETA 2.3 and TNF {tnf:.2e}")
    law = whole_law(VG=1.06, ETA=2.3, TNF=tnf, CLOG=1e-4)
    result = fit.fit_core(*core_ports(law), STRING)
    assert result["VG"] == pytest.approx(1.06, rel=1e-4)
    assert result["ETA"] == pytest.approx(2.3, rel=1e-3)
    assert result["TNF"] == pytest.approx(tnf, rel=1e-3)
    assert result["residual_mv"] < 0.01


@pytest.mark.parametrize("leakage", [0.8e-15, 1.6e-15])
def test_core_fit_returns_the_leakage(leakage):
    print(f"fitting core port curves with {leakage:.1e} A of substrate leakage")
    result = fit.fit_core(*core_ports(whole_law(ISUB=leakage)), STRING)
    assert result["ISUB"] == pytest.approx(leakage, rel=0.03)
    assert result["EG_SUB"] == fit.SUBSTRATE_GAP
    assert result["XTI_SUB"] == fit.SUBSTRATE_EXPONENT
    assert result["residual_mv"] < 0.01


def test_core_fit_follows_a_halved_r1():
    print("fitting a core with half the R1 units")
    law = whole_law(R1_UNITS=53.0)
    result = fit.fit_core(*core_ports(law), STRING)
    assert result["R1_UNITS"] == pytest.approx(53.0, rel=2e-3)


def test_core_fit_refuses_missing_points():
    celsius, y1_current, y1, y2_current, y2 = core_ports(whole_law())
    with pytest.raises(ValueError):
        fit.fit_core(celsius[:-1], y1_current, y1, y2_current, y2, STRING)
    with pytest.raises(ValueError):
        fit.fit_core(celsius[:5], y1_current[:5], y1[:5], y2_current[:5], y2[:5], STRING)
    y1 = y1.copy()
    y1[3] = float("inf")
    with pytest.raises(ValueError):
        fit.fit_core(celsius, y1_current, y1, y2_current, y2, STRING)


def test_core_solution_meets_the_loop():
    print("solving the core loop and checking each equation")
    law = whole_law(VOFF=0.5e-3)
    celsius = np.array([-40.0, 27.0, 125.0])
    total, y2, ptat = fit.core_solution(law, celsius)
    unit = law["RU"] * fit.resistor_scale(law, celsius)
    r3 = law["R3"] * (1 + law["R3_TC1"] * (celsius - 27) + law["R3_TC2"] * (celsius - 27) ** 2)
    y1 = fit.vbe_unit(law, 3 * total / fit.Q1_UNITS, celsius)
    assert np.allclose(y2, y1 - total * r3 - 0.5e-3, atol=1e-9)
    assert np.allclose(total, ptat + y2 / (law["R2_UNITS"] * unit), rtol=1e-7)
    assert np.allclose(y2 - ptat * law["R1_UNITS"] * unit,
                       fit.vbe_unit(law, ptat / fit.Q2_UNITS, celsius), atol=1e-8)


def test_core_fit_returns_the_rc_count():
    print("fitting core port curves with a 170-unit RC string, starting from 150")
    law = whole_law(**CURVED)
    result = fit.fit_core(*core_ports(law), STRING, rc_units=150)
    assert result["RC_UNITS"] == pytest.approx(170.0, rel=2e-3)
    assert result["R1_UNITS"] == pytest.approx(100.0, rel=2e-3)
    assert result["R2_UNITS"] == pytest.approx(444.0, rel=2e-3)
    assert result["residual_mv"] < 0.01


def test_core_fit_without_the_string_misses_it():
    print("fitting port curves of a core with RC as if it had none")
    result = fit.fit_core(*core_ports(whole_law(**CURVED)), STRING)
    assert result["RC_UNITS"] == 0.0
    assert result["residual_mv"] > 1.0


def test_core_fit_refuses_a_negative_rc_count():
    with pytest.raises(ValueError):
        fit.fit_core(*core_ports(whole_law()), STRING, rc_units=-1)


def curved_loop(law, celsius, sign=1.0, factor=1.0):
    """V(Y1) and Q1's current from the solution, the RC term scaled by sign and factor."""
    total, y2, _ = fit.core_solution(law, celsius)
    delta = celsius - 27
    unit = law["RU"] * fit.resistor_scale(law, celsius)
    r3 = law["R3"] * (1 + law["R3_TC1"] * delta + law["R3_TC2"] * delta ** 2)
    y1 = y2 + total * r3
    copy = law["KC"] * (1 + law["KC_TC1"] * delta + law["KC_TC2"] * delta ** 2)
    q1 = (law["K1"] + copy) * total - sign * factor * y1 / (law["RC_UNITS"] * unit)
    return y1, fit.vbe_unit(law, q1 / fit.Q1_UNITS, celsius)


def test_core_solution_meets_the_loop_with_the_string():
    print("solving the core loop with RC and ludref_curv's copy")
    law = whole_law(**CURVED)
    celsius = np.array([-40.0, 27.0, 125.0])
    y1, expected = curved_loop(law, celsius)
    assert np.allclose(y1, expected, atol=1e-8)
    total, y2, ptat = fit.core_solution(law, celsius)
    unit = law["RU"] * fit.resistor_scale(law, celsius)
    assert np.allclose(total, ptat + y2 / (law["R2_UNITS"] * unit), rtol=1e-7)


@pytest.mark.parametrize("sign, factor", [(-1.0, 1.0), (1.0, 2.0), (1.0, 0.5)])
def test_core_solution_check_catches_a_wrong_rc_term(sign, factor):
    print(f"checking the RC term with sign {sign:+.0f} and factor {factor}")
    # twice the RC current leaves Q1 none at -40 C, which gives no V_BE at all
    with np.errstate(invalid="ignore"):
        y1, wrong = curved_loop(whole_law(**CURVED), np.array([-40.0, 27.0, 125.0]), sign, factor)
    assert not np.any(np.isclose(y1, wrong, rtol=0, atol=1e-3))


def test_correction_bends_vref_upwards():
    print("comparing VREF with and without the correction, its counts retuned")
    celsius = np.linspace(-40.0, 125.0, 34)
    plain = fit.vref(whole_law(), celsius, 16, 3.3)
    curved = fit.vref(whole_law(**CURVED), celsius, 16, 3.3)

    # the correction adds a convex bow, which the second difference shows
    assert np.mean(np.diff(curved, 2)) > np.mean(np.diff(plain, 2))


def test_copy_fit_returns_kc_and_its_terms():
    print("fitting ludref_curv's copy against I2 over temperature")
    delta = TEMPERATURES - 27
    ratios = 0.507 * (1 - 5e-5 * delta + 1e-8 * delta ** 2)
    kc, tc1, tc2, spread = fit.fit_copy(TEMPERATURES, ratios)
    assert kc == pytest.approx(0.507, rel=1e-9)
    assert tc1 == pytest.approx(-5e-5, rel=1e-6)
    assert tc2 == pytest.approx(1e-8, rel=1e-4)
    assert spread == pytest.approx(np.ptp(ratios), rel=1e-12)


@pytest.mark.parametrize("change", ["off", "short", "nan"])
def test_copy_fit_refuses_bad_copies(change):
    celsius = TEMPERATURES.copy()
    ratios = np.full(celsius.size, 0.5)
    if change == "off":
        ratios[4] = 0.0
    elif change == "short":
        celsius, ratios = celsius[:2], ratios[:2]
    else:
        ratios[4] = float("nan")
    print(f"refusing a copy: {change}")
    with pytest.raises(ValueError):
        fit.fit_copy(celsius, ratios)


def test_offset_lowers_vref_by_about_r5_over_r1():
    print("moving the DVCC offset by 1 mV")
    base = fit.vref(whole_law(), 27.0, 16, 3.3)[0]
    moved = fit.vref(whole_law(VOFF=1e-3), 27.0, 16, 3.3)[0]
    gain = (moved - base) / 1e-3
    assert -2.4 < gain < -1.4


def test_vref_follows_the_tap():
    law = whole_law()
    low = fit.vref(law, 27.0, 0, 3.3)[0]
    high = fit.vref(law, 27.0, 31, 3.3)[0]
    assert high / low == pytest.approx(215.0 / 184.0, rel=1e-9)


def test_vref_is_two_units_into_paired_segments():
    # IOUT = 2 I into 200 segments of 369 Ohm is I across 200 units of 738 Ohm
    law = whole_law()
    total, _, _ = fit.core_solution(law, 27.0)
    expected = total[0] * 200 * 738.0
    assert fit.vref(law, 27.0, 16, 3.3)[0] == pytest.approx(expected, rel=1e-12)
    assert fit.vref(dict(law, K2=1.0), 27.0, 16, 3.3)[0] == pytest.approx(expected / 2, rel=1e-12)
    assert 0.45 < expected < 0.56


def test_line_fit_returns_a_known_slope():
    print("fitting the line term from two supply ends")
    ends = {"K1": [3.0, 3.0], "KC": [0.0, 0.0], "K2": [1.0, 1.0009], "KX": [1.0, 1.0], "offset": [0.0, 0.0]}
    line = fit.fit_line(whole_law(), ends, (2.7, 3.6))
    assert line == pytest.approx(0.0009 / 0.9 / 1.00045, rel=1e-3)
    ends["K2"] = [1.0009, 1.0]
    assert fit.fit_line(whole_law(), ends, (2.7, 3.6)) < 0


def test_line_fit_refuses_a_missing_end():
    ends = {"K1": [3.0], "KC": [0.0, 0.0], "K2": [1.0, 1.0], "KX": [1.0, 1.0], "offset": [0.0, 0.0]}
    with pytest.raises(ValueError):
        fit.fit_line(whole_law(), ends, (2.7, 3.6))


def test_line_fit_needs_the_curvature_copy():
    ends = {"K1": [3.0, 3.0], "K2": [1.0, 1.0], "KX": [1.0, 1.0], "offset": [0.0, 0.0]}
    with pytest.raises(KeyError):
        fit.fit_line(whole_law(**CURVED), ends, (2.7, 3.6))


def test_line_fit_follows_the_curvature_copy():
    print("fitting the line term from a curvature copy that rises with the supply")
    ends = {"K1": [3.0, 3.0], "KC": [0.507, 0.508], "K2": [1.0, 1.0], "KX": [1.0, 1.0], "offset": [0.0, 0.0]}
    assert fit.fit_line(whole_law(**CURVED), ends, (2.7, 3.6)) > 0


WAKE = {"TAU_ON": 0.25e-6, "F0": 400e3, "ZETA": 0.7, "KICK": 0.4, "TAU_KICK": 1.0e-6}


def wake_waveform(law, final=0.5, start=20e-6):
    times = np.linspace(0, 40e-6, 8001)
    values = final * fit.wake_response(law, times - start) * (times >= start)
    return times, values


def test_wake_response_settles_to_one_and_overshoots():
    response = fit.wake_response(WAKE, np.linspace(0, 30e-6, 3001))
    assert response[0] == pytest.approx(0.0, abs=1e-9)
    assert response[-1] == pytest.approx(1.0, abs=1e-6)
    assert 1.05 < response.max() < 1.6


def test_wake_fit_reproduces_a_known_waveform():
    print("fitting a wake-up made from known parameters")
    times, values = wake_waveform(WAKE)
    law = fit.fit_wake(times, values, 20e-6)
    assert law["residual_pct"] < 1.0
    elapsed = np.linspace(0, 15e-6, 1501)
    assert np.max(np.abs(fit.wake_response(law, elapsed) - fit.wake_response(WAKE, elapsed))) < 0.01


def test_wake_fit_tells_a_slow_wake_from_a_fast_one():
    print("fitting wake-ups at half and twice the natural frequency")
    slow = fit.fit_wake(*wake_waveform(dict(WAKE, F0=200e3)), 20e-6)
    fast = fit.fit_wake(*wake_waveform(dict(WAKE, F0=800e3)), 20e-6)
    elapsed = np.linspace(0, 15e-6, 3001)
    assert np.argmax(fit.wake_response(fast, elapsed) > 0.5) < np.argmax(fit.wake_response(slow, elapsed) > 0.5)


@pytest.mark.parametrize("change", ["never_woke", "edge_outside", "unordered", "short"])
def test_wake_fit_refuses_bad_waveforms(change):
    times, values = wake_waveform(WAKE)
    start = 20e-6
    if change == "never_woke":
        values = np.zeros_like(values)
    elif change == "edge_outside":
        start = 50e-6
    elif change == "unordered":
        times = times[::-1]
    else:
        times, values = times[:10], values[:10]
    print(f"refusing a wake waveform: {change}")
    with pytest.raises(ValueError):
        fit.fit_wake(times, values, start)


def test_thermal_voltage_at_27_c():
    assert fit.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)
    assert math.isclose(fit.TNOM, 27.0)
