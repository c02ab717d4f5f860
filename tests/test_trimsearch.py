import pytest

from ludref import trimsearch
from ludref.trimsearch import choose_code, step_and_range


def table(at_16, step):
    codes = list(range(32))
    return codes, [at_16 + (code - 16) * step for code in codes]


def test_centred_table_keeps_code_16():
    codes, volts = table(0.5, 2.5e-3)
    assert choose_code(codes, volts, 0.5) == 16


def test_low_reference_trims_up():
    # 495.6 mV at code 16 with 2.478 mV steps: code 18 gives 500.556 mV
    codes, volts = table(0.4956, 2.478e-3)
    assert choose_code(codes, volts, 0.5) == 18


def test_high_reference_trims_down():
    codes, volts = table(0.5081, 2.5e-3)
    assert choose_code(codes, volts, 0.5) == 13


def test_out_of_reach_picks_the_end():
    codes, volts = table(0.56, 2.5e-3)
    assert choose_code(codes, volts, 0.5) == 0
    codes, volts = table(0.44, 2.5e-3)
    assert choose_code(codes, volts, 0.5) == 31


def test_order_of_rows_does_not_matter():
    codes, volts = table(0.4956, 2.478e-3)
    assert choose_code(list(reversed(codes)), list(reversed(volts)), 0.5) == 18


def test_nearest_wins_either_way_round():
    assert choose_code([3, 4], [0.4990, 0.5020], 0.5) == 3
    assert choose_code([4, 3], [0.5020, 0.4990], 0.5) == 3
    assert choose_code([3, 4], [0.4980, 0.5005], 0.5) == 4
    assert choose_code([4, 3], [0.5005, 0.4980], 0.5) == 4


def test_tie_goes_to_the_lower_code():
    assert choose_code([5, 6], [0.499, 0.501], 0.5) == 5
    assert choose_code([6, 5], [0.501, 0.499], 0.5) == 5


def test_step_and_range_of_a_linear_table():
    codes, volts = table(0.5, 2.5e-3)
    step, span = step_and_range(codes, volts)
    assert step == pytest.approx(2.5e-3)
    assert span == pytest.approx(31 * 2.5e-3 / 2 / 0.5 * 100)
    assert span == pytest.approx(7.75)


def test_falling_table_gives_negative_step():
    codes, volts = table(0.5, -2.5e-3)
    step, _ = step_and_range(codes, volts)
    assert step == pytest.approx(-2.5e-3)


@pytest.mark.parametrize(
    "codes, volts",
    [
        ([], []),
        ([1, 2], [0.5]),
        ([1, 1], [0.5, 0.5]),
        ([32], [0.5]),
        ([-1], [0.5]),
        ([1.5], [0.5]),
        ([True], [0.5]),
        ([3], [float("nan")]),
        ([3], ["half a volt"]),
    ],
)
def test_bad_tables_raise(codes, volts):
    with pytest.raises(ValueError):
        choose_code(codes, volts, 0.5)


def test_incomplete_table_has_no_step():
    codes, volts = table(0.5, 2.5e-3)
    with pytest.raises(ValueError):
        step_and_range(codes[:-1], volts[:-1])


@pytest.mark.parametrize("nominal, code", [(0.5, 16), (0.49561, 18), (0.50489, 14), (0.3, 31), (0.9, 0)])
def test_guess_code_from_code_16(nominal, code):
    print(f"guessing the code for {nominal * 1e3:.2f} mV at code 16")
    assert trimsearch.guess_code(nominal, 0.5) == code


@pytest.mark.parametrize("nominal", [0.0, -0.5, float("nan"), float("inf")])
def test_guess_code_refuses_a_dead_reference(nominal):
    with pytest.raises(ValueError):
        trimsearch.guess_code(nominal, 0.5)
