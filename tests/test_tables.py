import math
from pathlib import Path

import pytest

from ludref.ngspice import SimulationError, read_table
from ludref.settling import settling_time
from waveforms import run_post as run_bench_post, second_order

CASES = Path(__file__).parent / "cases"


def test_wrdata_table_reads_both_columns():
    times, values = read_table(CASES / "wake_exponential.txt")
    assert len(times) == len(values) == 401
    assert times[200] == pytest.approx(20e-6)
    assert values[-1] == pytest.approx(0.5 * (1 - math.exp(-20e-6 / 0.5e-6)))


def test_case_waveform_settles_as_computed():
    # sampled every 100 ns, so interpolation holds the answer to one sample
    times, values = read_table(CASES / "wake_exponential.txt")
    settle = settling_time(times, values, 20e-6, 1e-3, final=0.5)
    assert settle == pytest.approx(0.5e-6 * math.log(500), abs=0.1e-6)


@pytest.mark.parametrize("name", ["wake_garbled.txt", "wake_empty.txt", "no_such_file.txt"])
def test_bad_tables_raise(name):
    with pytest.raises((SimulationError, OSError)):
        read_table(CASES / name)


def run_post(folder):
    return run_bench_post("wake_post.py", folder)


def test_wake_post_prints_settling_in_us(tmp_path):
    (tmp_path / "wake.txt").write_text((CASES / "wake_exponential.txt").read_text())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(
        line.split(" = ") for line in result.stdout.splitlines() if " = " in line
    )
    # the EN edge of the wake deck is at 20 us, and the default final is the
    # last sample, 40 tau after it
    assert float(figures["settle_us"]) == pytest.approx(0.5 * math.log(500), abs=0.1)
    assert float(figures["final_mv"]) == pytest.approx(500.0, abs=0.01)


def test_wake_post_prints_peak_of_overshoot(tmp_path):
    # zeta = 0.456 overshoots 500 mV by 20 %, after the EN edge at 20 us
    times, values = second_order(0.456, 1e6, 0.5, start=20e-6, stop=40e-6, points=4001)
    rows = [f" {t:.6e}  {value:.9e}" for t, value in zip(times, values)]
    (tmp_path / "wake.txt").write_text("\n".join(rows) + "\n")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(
        line.split(" = ") for line in result.stdout.splitlines() if " = " in line
    )
    expected = 500 * (1 + math.exp(-math.pi * 0.456 / math.sqrt(1 - 0.456 ** 2)))
    assert float(figures["peak_mv"]) == pytest.approx(expected, abs=0.1)
    assert float(figures["peak_mv"]) == pytest.approx(600.0, abs=0.5)


def test_wake_post_prints_final_as_peak_without_overshoot(tmp_path):
    (tmp_path / "wake.txt").write_text((CASES / "wake_exponential.txt").read_text())
    result = run_post(tmp_path)
    figures = dict(
        line.split(" = ") for line in result.stdout.splitlines() if " = " in line
    )
    assert float(figures["peak_mv"]) == pytest.approx(float(figures["final_mv"]), abs=1e-3)


def test_wake_post_fails_without_waveform(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0


@pytest.mark.parametrize("name", ["wake_garbled.txt", "wake_empty.txt"])
def test_wake_post_fails_on_bad_waveform(tmp_path, name):
    (tmp_path / "wake.txt").write_text((CASES / name).read_text())
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "peak_mv" not in result.stdout
