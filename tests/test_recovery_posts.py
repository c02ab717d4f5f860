import math
import re
from pathlib import Path

import pytest

from waveforms import run_post

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def write_table(path, times, values):
    path.write_text("".join(f" {time:.9e}  {value:.12e}\n" for time, value in zip(times, values)))


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


def brownout(back_edge, recovered, overshoot=0.0, tau=1e-6, stop=91e-6, step=20e-9):
    """VDD and VREF of a brown-out at 40 us with a return in back_edge.

    VREF holds 500 mV until VDD reaches 0.3 V. A recovered VREF rises from 0 with a 1 us time constant from the moment
    VDD is back, plus a bump of height overshoot centred 3 us after the
    return, 0.5 us wide. A stuck VREF stays at 1.5 mV.
    """
    back = 51e-6 + back_edge
    times = sorted({index * step for index in range(round(stop / step) + 1)} | {40e-6, back})
    vdd, vref = [], []
    for time in times:
        if time < 10e-6:
            vdd.append(3.3 * time / 10e-6)
        elif time < 40e-6:
            vdd.append(3.3)
        elif time < 41e-6:
            vdd.append(3.3 - 3.0 * (time - 40e-6) / 1e-6)
        elif time < 51e-6:
            vdd.append(0.3)
        elif time < back:
            vdd.append(0.3 + 3.0 * (time - 51e-6) / back_edge)
        else:
            vdd.append(3.3)
        if time < 41e-6:
            vref.append(0.5)
        elif time < back or not recovered:
            vref.append(0.0015)
        else:
            elapsed = time - back
            bump = overshoot * math.exp(-(((elapsed - 3e-6) / 0.5e-6) ** 2))
            vref.append(0.5 - 0.4985 * math.exp(-elapsed / tau) + bump)
    return times, vdd, vref


@pytest.mark.parametrize("back_edge", [1e-6, 10e-6])
def test_recovered_brownout_settles_from_the_return(tmp_path, back_edge):
    times, vdd, vref = brownout(back_edge, True)
    write_table(tmp_path / "brownout_vdd.txt", times, vdd)
    write_table(tmp_path / "brownout_vref.txt", times, vref)
    result = run_post("brownout_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    # 498.5 mV to 1 mV with a 1 us time constant takes ln(498.5) us
    assert found["settle_us"] == pytest.approx(math.log(498.5), abs=0.02)
    assert found["recovered"] == 1
    assert found["overshoot_mv"] == 0.0


def test_brownout_overshoot_is_above_the_value_before(tmp_path):
    # a fast rise, then a 30 mV bump at 3 us that falls back into the 1 mV
    # band at 3 us + 0.5 us x sqrt(ln 30)
    times, vdd, vref = brownout(1e-6, True, overshoot=0.03, tau=0.2e-6)
    write_table(tmp_path / "brownout_vdd.txt", times, vdd)
    write_table(tmp_path / "brownout_vref.txt", times, vref)
    result = run_post("brownout_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["overshoot_mv"] == pytest.approx(30.0, abs=0.01)
    assert found["settle_us"] == pytest.approx(3 + 0.5 * math.sqrt(math.log(30)), abs=0.02)


def test_stuck_reference_prints_a_failing_figure_and_no_settling_time(tmp_path):
    times, vdd, vref = brownout(1e-6, False)
    write_table(tmp_path / "brownout_vdd.txt", times, vdd)
    write_table(tmp_path / "brownout_vref.txt", times, vref)
    result = run_post("brownout_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "has not recovered" in result.stderr
    assert "settle_us" not in result.stdout
    assert figures(result.stdout)["recovered"] == 0


def test_reference_that_never_started_reads_as_not_recovered_only_by_its_before_row(tmp_path):
    # VREF at 1.5 mV before and after: the post sees no change, and the deck's
    # vref_before_mv row (460 to 540 mV) is what fails
    times, vdd, _ = brownout(1e-6, False)
    write_table(tmp_path / "brownout_vdd.txt", times, vdd)
    write_table(tmp_path / "brownout_vref.txt", times, [0.0015] * len(times))
    found = figures(run_post("brownout_post.py", tmp_path).stdout)
    assert found["recovered"] == 1
    assert found["settle_us"] == 0.0


def test_missing_supply_waveform_fails(tmp_path):
    times, _, vref = brownout(1e-6, True)
    write_table(tmp_path / "brownout_vref.txt", times, vref)
    assert run_post("brownout_post.py", tmp_path).returncode != 0


def test_garbled_waveform_fails(tmp_path):
    times, vdd, _ = brownout(1e-6, True)
    write_table(tmp_path / "brownout_vdd.txt", times, vdd)
    (tmp_path / "brownout_vref.txt").write_text((CASES / "wake_garbled.txt").read_text())
    result = run_post("brownout_post.py", tmp_path)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


def test_wake_post_reads_the_reenable_edge(tmp_path):
    # a 1 us rise from the edge at 34 us settles in ln(500) us and has no overshoot
    step = 20e-9
    times = [index * step for index in range(round(54e-6 / step) + 1)]
    values = [0.5 if time < 32e-6 else 0.0 if time < 34e-6 else 0.5 - 0.5 * math.exp(-(time - 34e-6) / 1e-6)
              for time in times]
    write_table(tmp_path / "reenable.txt", times, values)
    result = run_post("wake_post.py", tmp_path, "reenable.txt", "--edge-us", "34")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["settle_us"] == pytest.approx(math.log(500), abs=0.02)
    assert found["overshoot_mv"] == 0.0


def test_wake_post_overshoot_is_above_the_final_value(tmp_path):
    # a 10 mV bump above a settled 500 mV, 5 us after the edge
    step = 20e-9
    times = [index * step for index in range(round(40e-6 / step) + 1)]
    values = [0.0 if time < 20e-6 else 0.51 if 25e-6 <= time < 25.5e-6 else 0.5 for time in times]
    write_table(tmp_path / "wake.txt", times, values)
    result = run_post("wake_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["peak_mv"] == pytest.approx(510.0)
    assert found["overshoot_mv"] == pytest.approx(10.0)
    assert found["final_mv"] == pytest.approx(500.0)


def test_wake_post_fails_on_a_missing_waveform(tmp_path):
    assert run_post("wake_post.py", tmp_path).returncode != 0
