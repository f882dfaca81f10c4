# Trim procedure tests
import math

import pytest

from taiga import trim


def divider_output(gain, offset):
    return lambda code: gain / trim.ratio(code) + offset


def test_ratio_table_ends_and_nominal():
    assert trim.ratio(16) == pytest.approx(0.36, abs=1e-12)
    assert trim.ratio(0) == pytest.approx(169 / 425)
    assert trim.ratio(31) == pytest.approx(138 / 425)


@pytest.mark.parametrize("code", [-1, 32, 1.5, "16", True, None])
def test_ratio_refuses_codes_outside_the_table(code):
    with pytest.raises(ValueError):
        trim.ratio(code)


def test_exact_reference_gives_code_16():
    result = trim.trim(divider_output(0.9, 0.0))
    assert result.code == 16
    assert result.predicted_v == pytest.approx(2.5, abs=1e-9)
    assert result.residual_pct == pytest.approx(0.0, abs=1e-7)


def test_known_gain_and_offset_are_recovered():
    k, d = trim.fit({8: divider_output(0.93, -0.02)(8), 24: divider_output(0.93, -0.02)(24)})
    assert (k, d) == (pytest.approx(0.93), pytest.approx(-0.02))


def test_reference_high_by_four_percent_moves_the_code_down():
    # A high output needs a higher ratio, which is a lower code.
    result = trim.trim(divider_output(0.936, 0.0))
    expected = min(trim.CODES, key=lambda code: abs(0.936 / trim.ratio(code) - 2.5))
    assert result.code == expected < 16
    assert abs(result.residual_pct) < 0.7


def test_reference_low_moves_the_code_up():
    result = trim.trim(divider_output(0.864, 0.0))
    assert result.code > 16
    assert abs(result.residual_pct) < 0.7


def test_factor_of_two_in_the_gain_is_not_absorbed():
    # Doubling the reference is no part's output, and the choice alone would put every code far from the target.
    with pytest.raises(ValueError, match="k = 1.8"):
        trim.trim(divider_output(1.8, -2.5))
    wrong = trim.choose(1.8, 0.0)
    assert wrong.code == 0 and wrong.residual_pct > 70


@pytest.mark.parametrize("measured, refused", [
    ({8: 2.30, 24: 3.20}, "k = 3.0898"),
    ({8: 2.40, 24: 2.41}, "k = 0.0343"),
    ({8: 0.9 / trim.ratio(8) + 0.15, 24: 0.9 / trim.ratio(24) + 0.15}, "d = \\+0.15"),
    ({8: 0.9 / trim.ratio(8) - 0.15, 24: 0.9 / trim.ratio(24) - 0.15}, "d = -0.15"),
])
def test_fit_outside_any_part_is_refused(measured, refused):
    print(f"fitting {measured}")
    with pytest.raises(ValueError, match=refused):
        trim.trim(measured.get)


def test_fit_at_the_edge_of_any_part_is_kept():
    for gain, offset in ((0.9 * 1.049, 0.099), (0.9 * 0.951, -0.099)):
        k, d = trim.fit({code: divider_output(gain, offset)(code) for code in trim.FORCED_CODES})
        assert (k, d) == (pytest.approx(gain), pytest.approx(offset))


@pytest.mark.parametrize("target, end", [(2.2, 0), (2.9, 31)])
def test_target_beyond_the_table_fails_the_part(target, end):
    # With an exact reference the table reaches 2.26 to 2.77 V, so neither target is in range.
    print(f"trimming to {target} V")
    with pytest.raises(trim.TrimError, match=f"best code {end} "):
        trim.trim(divider_output(0.9, 0.0), target)


def test_target_within_half_a_step_of_an_end_code_is_trimmed():
    top = 0.9 / trim.ratio(31)
    step = top - 0.9 / trim.ratio(30)
    assert trim.trim(divider_output(0.9, 0.0), top + 0.45 * step).code == 31
    with pytest.raises(trim.TrimError):
        trim.trim(divider_output(0.9, 0.0), top + 0.55 * step)


def test_swapped_measurements_are_refused():
    good = divider_output(0.9, 0.0)
    with pytest.raises(ValueError, match="does not rise"):
        trim.fit({8: good(24), 24: good(8)})


def test_order_of_the_measurements_does_not_matter():
    good = divider_output(0.91, 0.01)
    forward = trim.fit({8: good(8), 24: good(24)})
    backward = trim.fit(dict(reversed(list({8: good(8), 24: good(24)}.items()))))
    assert forward == pytest.approx(backward)


@pytest.mark.parametrize("measured", [
    {8: 2.4},
    {},
    {8: float("nan"), 24: 2.6},
    {8: "2.4", 24: 2.6},
    {8: 2.4, 24: None},
    {8: 0.0, 24: 2.6},
    {8: 2.4, 40: 2.6},
    "8=2.4 24=2.6",
])
def test_missing_or_garbled_measurements_fail(measured):
    with pytest.raises(ValueError):
        trim.fit(measured)


def test_predicted_residual_matches_the_table():
    result = trim.trim(divider_output(0.905, 0.003))
    assert result.residual_pct == pytest.approx(100 * (0.905 / trim.ratio(result.code) + 0.003 - 2.5) / 2.5)
    assert not math.isnan(result.residual_pct)
