import math
from pathlib import Path

import pytest

from ludref.sampling import read_columns, recovery, rising_edge
from waveforms import run_post as run_bench_post

CASES = Path(__file__).parent / "cases"


def dip_and_recover(tau, depth=0.25, before=0.5, after=None, edge=30e-6, stop=45e-6, step=5e-9):
    """VREF settled at before, pulled down by depth at edge, recovering to after with tau."""
    after = before if after is None else after
    times, values = [], []
    for index in range(int(round((stop - 25e-6) / step)) + 1):
        time = 25e-6 + index * step
        times.append(time)
        if time < edge:
            values.append(before)
        else:
            values.append(after - (after - before + depth) * math.exp(-(time - edge) / tau))
    return times, values


@pytest.mark.parametrize("tau", [0.3e-6, 0.6e-6])
def test_recovery_times_follow_the_time_constant(tau):
    # 250 mV down recovers to 1 mV in tau ln(250) and to 0.1 mV in tau ln(2500)
    times, values = dip_and_recover(tau)
    figures = recovery(times, values, 30e-6)
    assert figures["recovery_1mv"] == pytest.approx(tau * math.log(250), rel=2e-3)
    assert figures["recovery_100uv"] == pytest.approx(tau * math.log(2500), rel=2e-3)
    assert figures["dip"] == pytest.approx(0.25, abs=1e-6)
    assert figures["before"] == pytest.approx(0.5)
    assert figures["final"] == pytest.approx(0.5, abs=1e-6)


def test_recovery_counts_from_the_edge():
    early = recovery(*dip_and_recover(0.5e-6, edge=30e-6), 30e-6)
    late = recovery(*dip_and_recover(0.5e-6, edge=33e-6), 33e-6)
    assert late["recovery_1mv"] == pytest.approx(early["recovery_1mv"], rel=2e-3)
    assert late["recovery_1mv"] == pytest.approx(0.5e-6 * math.log(250), rel=2e-3)


def test_deeper_dip_is_slower():
    shallow = recovery(*dip_and_recover(0.5e-6, depth=0.05), 30e-6)
    deep = recovery(*dip_and_recover(0.5e-6, depth=0.25), 30e-6)
    assert shallow["recovery_1mv"] == pytest.approx(0.5e-6 * math.log(50), rel=2e-3)
    assert deep["recovery_1mv"] - shallow["recovery_1mv"] == pytest.approx(0.5e-6 * math.log(5), rel=1e-2)


@pytest.mark.parametrize("first, second", [(0.30, 0.20), (0.20, 0.30)])
def test_dip_is_the_lowest_of_two(first, second):
    # two connections 5 us apart, the deeper one in either place
    times, values = dip_and_recover(0.2e-6, depth=first)
    later, pulled = dip_and_recover(0.2e-6, depth=second, edge=35e-6)
    values = [value if time < 35e-6 else pull for time, value, pull in zip(times, values, pulled)]
    figures = recovery(times, values, 30e-6)
    assert figures["dip"] == pytest.approx(0.5 - max(first, second), abs=1e-6)


def test_bands_are_measured_from_the_value_before():
    # a final value 0.5 mV low meets the 1 mV band but never the 0.1 mV band
    times, values = dip_and_recover(0.5e-6, after=0.4995)
    with pytest.raises(ValueError, match="settled"):
        recovery(times, values, 30e-6)


def test_gate_feedthrough_at_the_edge_is_not_the_value_before():
    # the gate's rise lifts VREF by 1 mV in the last 2 ns before the edge
    times, values = dip_and_recover(0.5e-6, step=1e-9, stop=36e-6)
    values = [value + 1e-3 if 30e-6 - 2e-9 <= time < 30e-6 else value for time, value in zip(times, values)]
    figures = recovery(times, values, 30e-6)
    assert figures["before"] == pytest.approx(0.5, abs=1e-9)
    assert figures["recovery_1mv"] == pytest.approx(0.5e-6 * math.log(250), rel=2e-3)


def test_unsettled_vref_before_the_edge_fails():
    times, values = dip_and_recover(0.5e-6)
    values = [value + (1e-3 * (30e-6 - time) / 2e-6 if time < 30e-6 else 0.0) for time, value in zip(times, values)]
    with pytest.raises(ValueError, match="had not settled"):
        recovery(times, values, 30e-6)


def test_no_dip_fails():
    times, values = dip_and_recover(0.5e-6, depth=0.0)
    with pytest.raises(ValueError, match="never connected"):
        recovery(times, values, 30e-6)


def test_edge_outside_the_waveform_fails():
    times, values = dip_and_recover(0.5e-6)
    with pytest.raises(ValueError, match="outside"):
        recovery(times, values, 50e-6)


def test_rising_edge_skips_a_falling_one():
    times = [index * 1e-9 for index in range(101)]
    # high, falls at 20 ns, rises at 40 ns, falls at 60 ns and rises at 70 ns
    gate = [0.0 if 20e-9 <= time < 40e-9 or 60e-9 <= time < 70e-9 else 3.3 for time in times]
    assert rising_edge(times, gate, 1.65) == pytest.approx(39.5e-9)
    assert rising_edge(times, gate, 1.65, after=50e-9) == pytest.approx(69.5e-9)


def test_rising_edge_interpolates_the_level():
    times = [0.0, 10e-9, 20e-9]
    gate = [0.0, 1.0, 3.0]
    assert rising_edge(times, gate, 2.0) == pytest.approx(15e-9)
    assert rising_edge(times, gate, 0.5) == pytest.approx(5e-9)


def test_gate_that_never_rises_fails():
    with pytest.raises(ValueError, match="never rise"):
        rising_edge([0.0, 1e-9, 2e-9], [3.3, 1.0, 0.0], 1.65)


def test_case_table_reads_both_vectors():
    times, (vref, gate) = read_columns(CASES / "sampling_exponential.txt", 2)
    assert len(times) == len(vref) == len(gate) == 1501
    assert times[500] == pytest.approx(30e-6)
    assert gate[-1] == pytest.approx(3.3)
    assert vref[0] == pytest.approx(0.5)


@pytest.mark.parametrize("name", ["sampling_garbled.txt", "sampling_empty.txt", "sampling_vref_only.txt"])
def test_bad_tables_raise(name):
    with pytest.raises(ValueError):
        read_columns(CASES / name, 2)


def test_shifted_time_column_raises(tmp_path):
    rows = (CASES / "sampling_exponential.txt").read_text().splitlines()
    fields = rows[10].split()
    fields[2] = "1.0e-3"
    rows[10] = " ".join(fields)
    (tmp_path / "shifted.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError, match="time"):
        read_columns(tmp_path / "shifted.txt", 2)


def run_post(folder):
    return run_bench_post("sampling_post.py", folder, SIGNOFF_VDD="3.3")


def test_post_prints_the_case_figures(tmp_path):
    # the case's gate rises from 29.99 us to 3.3 V in 100 ns and crosses a
    # tenth of VDD at 30 us, where VREF falls to 250 mV and recovers with
    # tau = 0.5 us, sampled every 10 ns
    (tmp_path / "sampling.txt").write_text((CASES / "sampling_exponential.txt").read_text())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}
    assert figures["dip_mv"] == pytest.approx(250.0, abs=0.01)
    assert figures["before_mv"] == pytest.approx(500.0, abs=1e-3)
    assert figures["recover_1mv_us"] == pytest.approx(0.5 * math.log(250), abs=0.005)
    assert figures["recover_100uv_us"] == pytest.approx(0.5 * math.log(2500), abs=0.005)
    assert figures["final_mv"] == pytest.approx(500.0, abs=1e-3)


def test_post_fails_without_waveform(tmp_path):
    assert run_post(tmp_path).returncode != 0


@pytest.mark.parametrize("name", ["sampling_garbled.txt", "sampling_empty.txt", "sampling_vref_only.txt"])
def test_post_fails_on_bad_waveform(tmp_path, name):
    (tmp_path / "sampling.txt").write_text((CASES / name).read_text())
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "dip_mv" not in result.stdout
