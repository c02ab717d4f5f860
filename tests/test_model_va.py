"""The compiled Verilog-A model against the fit's own equations."""

import os
import shutil
import subprocess

import numpy as np
import pytest

from ludref import modelfit as fit
from ludref import vamodel

LAW = {"VG": 0.98, "VBE0": 0.665, "ETA": 4.1, "NF": 1.025, "TNF": 1.7e-4, "CLOG": 2.6e-4,
       "ISUB": 0.8e-15, "EG_SUB": 1.12, "XTI_SUB": 3.3,
       "RU": 738.0, "RU_TC1": 6.4e-5, "RU_TC2": 3.6e-7, "R1_UNITS": 106.0, "R2_UNITS": 470.0,
       "TAP_BASE": 184.0, "R3": 199.0, "R3_TC1": 1.3e-4, "R3_TC2": 3.9e-7, "K1": 3.0, "K2": 2.001,
       "KX": 1.0, "VOFF": 0.3e-3, "VOFF_TC1": 2e-6, "VOFF_TC2": 0.0, "LINE": 1e-3, "VDD0": 3.3,
       "TAU_ON": 0.25e-6, "F0": 400e3, "ZETA": 0.7, "KICK": 0.4, "TAU_KICK": 1.0e-6,
       "RC_UNITS": 0.0, "KC": 0.0, "KC_TC1": 0.0, "KC_TC2": 0.0}
CURVED = dict(LAW, R1_UNITS=100.0, R2_UNITS=444.0, RC_UNITS=170.0, KC=0.507, KC_TC1=-5e-5, KC_TC2=1e-8)
CELSIUS = np.array([-40.0, 27.0, 125.0])


def run_deck(folder, body, control, law=LAW):
    """Compile the model into folder and run a deck on it; return ngspice's output."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the model cannot be checked")
    vamodel.compile_model(folder)
    deck = os.path.join(folder, "model.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(["* Ludref model check", vamodel.model_card(law), *body, ".control",
                                "pre_osdi ludref.osdi", *control, ".endc", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def pins(code, en="1.2", vddd="1.2"):
    lines = ["VDD vdd 0 3.3", f"VDDD vddd 0 {vddd}", f"VEN en 0 {en}"]
    for bit in range(5):
        lines.append(f"VT{bit} t{bit} 0 {1.2 if (code >> bit) & 1 else 0}")
    return lines + ["NDUT vdd vddd 0 en t4 t3 t2 t1 t0 vref ludref_model", "CLOAD vref 0 2p"]


def numbers(output, name):
    return [float(line.split("=")[1]) for line in output.splitlines() if line.startswith(f"{name} =")]


def settled_vref(folder, code, law):
    control = []
    for celsius in CELSIUS:
        control += [f"option temp = {celsius:g}", "op", "print v(vref)"]
    output = run_deck(folder, pins(code), control, law)
    values = numbers(output, "v(vref)")
    assert len(values) == 3, output
    return np.array(values)


@pytest.mark.parametrize("code", [0, 16, 31])
@pytest.mark.parametrize("name", ["first_order", "corrected"])
def test_settled_vref_matches_the_equations(tmp_path, name, code):
    law = {"first_order": LAW, "corrected": CURVED}[name]
    print(f"sweeping the compiled {name} model over temperature at code {code}")
    values = settled_vref(str(tmp_path), code, law)
    expected = fit.vref(law, CELSIUS, code, 3.3)
    assert np.allclose(values, expected, atol=2e-6)


def test_correction_moves_the_compiled_model(tmp_path):
    print("checking that the correction's parameters reach the compiled model")
    plain = settled_vref(str(tmp_path), 16, dict(CURVED, RC_UNITS=0.0, KC=0.0))
    assert np.allclose(plain, fit.vref(dict(CURVED, RC_UNITS=0.0, KC=0.0), CELSIUS, 16, 3.3), atol=2e-6)
    curved = settled_vref(str(tmp_path), 16, CURVED)
    assert np.min(np.abs(curved - plain)) > 1e-3


@pytest.mark.parametrize("change", ["sign", "double_rc", "half_rc", "double_kc", "no_kc_terms"])
def test_equations_tell_a_wrong_correction(tmp_path, change, monkeypatch):
    print(f"comparing the compiled model with equations that have a wrong correction: {change}")
    values = settled_vref(str(tmp_path), 16, CURVED)
    wrong = dict(CURVED)
    if change == "sign":
        conductance = fit.rc_conductance
        monkeypatch.setattr(fit, "rc_conductance", lambda law, unit: -conductance(law, unit))
    elif change == "double_rc":
        wrong["RC_UNITS"] *= 2
    elif change == "half_rc":
        wrong["RC_UNITS"] /= 2
    elif change == "double_kc":
        wrong["KC"] *= 2
    else:
        wrong.update(KC_TC1=0.0, KC_TC2=0.0)
    expected = fit.vref(wrong, CELSIUS, 16, 3.3)
    assert not np.allclose(values, expected, atol=2e-6)


def test_card_names_the_paired_segments():
    assert "+ R5_PARALLEL=2" in vamodel.model_card(LAW).splitlines()


@pytest.mark.parametrize("change", ["one_unit_segment", "half_k2", "double_k2"])
def test_equations_tell_a_wrong_output_factor(tmp_path, change, monkeypatch):
    print(f"comparing the compiled model with equations that have a wrong output factor: {change}")
    values = settled_vref(str(tmp_path), 16, LAW)
    wrong = dict(LAW)
    if change == "one_unit_segment":
        monkeypatch.setattr(fit, "R5_PARALLEL", 1)
    elif change == "half_k2":
        wrong["K2"] /= 2
    else:
        wrong["K2"] *= 2
    expected = fit.vref(wrong, CELSIUS, 16, 3.3)
    assert not np.allclose(values, expected, atol=2e-6)
    assert np.allclose(np.sort([values / expected, expected / values], axis=0)[1], 2.0, rtol=1e-5)


def test_segment_count_reaches_the_compiled_model(tmp_path, monkeypatch):
    print("compiling the model with one unit a segment on its card")
    paired = settled_vref(str(tmp_path), 16, LAW)
    monkeypatch.setattr(vamodel, "R5_PARALLEL", 1)
    single = settled_vref(str(tmp_path), 16, LAW)
    assert np.allclose(single / paired, 2.0, rtol=1e-6)


def test_leakage_moves_the_compiled_model_when_hot(tmp_path):
    print("sweeping the compiled model with and without substrate leakage")
    dry = dict(LAW, ISUB=0.0)
    plain = settled_vref(str(tmp_path), 16, dry)
    assert np.allclose(plain, fit.vref(dry, CELSIUS, 16, 3.3), atol=2e-6)
    leaky = settled_vref(str(tmp_path), 16, LAW)
    assert abs(leaky[0] - plain[0]) < 2e-6
    assert abs(leaky[2] - plain[2]) > 50e-6


def old_vbe_unit(law, current, celsius):
    """The earlier law, whose TNF scaled only the current term."""
    kelvin = np.asarray(celsius, dtype=float) + fit.KELVIN
    nominal = fit.TNOM + fit.KELVIN
    thermal = fit.thermal_voltage(celsius)
    log_ratio = np.log((np.asarray(current, dtype=float) - fit.substrate_leakage(law, celsius)) / fit.I0)
    return (law["VG"] * (1 - kelvin / nominal) + law["VBE0"] * kelvin / nominal
            - law["ETA"] * thermal * np.log(kelvin / nominal)
            + law["NF"] * (1 + law["TNF"] * (kelvin - nominal)) * thermal * log_ratio
            + law["CLOG"] * thermal * log_ratio ** 2)


@pytest.mark.parametrize("change", ["double_leakage", "added_leakage", "tnf_on_current_only", "double_tnf"])
def test_equations_tell_a_wrong_vbe_law(tmp_path, change, monkeypatch):
    print(f"comparing the compiled model with equations that have a wrong V_BE law: {change}")
    values = settled_vref(str(tmp_path), 16, LAW)
    wrong = dict(LAW)
    if change == "double_leakage":
        wrong["ISUB"] *= 2
    elif change == "added_leakage":
        leakage = fit.substrate_leakage
        monkeypatch.setattr(fit, "substrate_leakage", lambda law, celsius: -leakage(law, celsius))
    elif change == "tnf_on_current_only":
        monkeypatch.setattr(fit, "vbe_unit", old_vbe_unit)
    else:
        wrong["TNF"] *= 2
    expected = fit.vref(wrong, CELSIUS, 16, 3.3)
    assert not np.allclose(values, expected, atol=2e-6)


def test_supply_term_scales_vref(tmp_path):
    print("moving the supply from 3.3 to 3.6 V")
    output = run_deck(str(tmp_path), pins(16), ["op", "print v(vref)", "alter vdd dc = 3.6", "op", "print v(vref)"])
    low, high = numbers(output, "v(vref)")
    assert high / low == pytest.approx(1 + 0.3e-3, rel=1e-6)


@pytest.mark.parametrize("en, vddd", [("0", "1.2"), ("1.2", "0"), ("0", "0")])
def test_reference_is_off_without_en_or_vddd(tmp_path, en, vddd):
    print(f"EN at {en} V and VDDD at {vddd} V")
    output = run_deck(str(tmp_path), pins(16, en, vddd), ["op", "print v(vref)"])
    (value,) = numbers(output, "v(vref)")
    assert abs(value) < 1e-3


def test_wake_matches_the_fitted_response(tmp_path):
    print("waking the compiled model with an EN step at 2 us")
    body = pins(16)
    body[2] = "VEN en 0 PULSE(0 1.2 2u 1n 1n 1 2)"
    output = run_deck(str(tmp_path), body, [
        "tran 5n 20u 0 10n",
        *[f"meas tran sample{index} find v(vref) at={2e-6 + delay:.9g}"
          for index, delay in enumerate((0.5e-6, 1e-6, 2e-6, 4e-6, 8e-6, 17e-6))],
        *[f"print sample{index}" for index in range(6)],
    ])
    final = fit.vref(LAW, 27.0, 16, 3.3)[0]
    expected = final * fit.wake_response(LAW, np.array([0.5e-6, 1e-6, 2e-6, 4e-6, 8e-6, 17e-6]))
    measured = [numbers(output, f"sample{index}")[0] for index in range(6)]
    assert np.allclose(measured, expected, atol=0.01 * final)
