import pytest

from ludref import trimsearch
from ludref.trimsearch import choose_code, end_step_and_range, step_and_range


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


def test_end_step_and_range_match_the_full_table():
    codes = list(range(32))
    volts = [0.460 + 0.0025 * code + 0.0001 * (code % 3) for code in codes]
    full = step_and_range(codes, volts)
    ends = end_step_and_range([0, 16, 31], [volts[0], volts[16], volts[31]])
    assert ends == pytest.approx(full)
    assert end_step_and_range(codes, volts) == pytest.approx(full)


def test_end_step_and_range_known_answer():
    step, span = end_step_and_range([31, 16, 0, 13], [0.5375, 0.5, 0.46, 0.4925])
    assert step == pytest.approx(0.0775 / 31)
    assert span == pytest.approx(7.75)


def test_end_step_and_range_falls_with_swapped_ends():
    step, span = end_step_and_range([0, 16, 31], [0.5375, 0.5, 0.46])
    assert step == pytest.approx(-0.0775 / 31)
    assert span == pytest.approx(-7.75)


@pytest.mark.parametrize("codes", [[16, 31], [0, 31], [0, 16]])
def test_end_step_and_range_needs_both_ends_and_code_16(codes):
    with pytest.raises(ValueError, match="missing"):
        end_step_and_range(codes, [0.5] * len(codes))


def test_end_step_and_range_refuses_garbled_input():
    with pytest.raises(ValueError):
        end_step_and_range([0, 16, 31], [0.46, float("nan"), 0.5375])
    with pytest.raises(ValueError):
        end_step_and_range([0, 16, 31], [0.46, 0.5])
