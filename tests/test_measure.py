"""Tests of the measurement package on the cases in tests/cases/."""

import json
import math
from pathlib import Path

import pytest

from measure import MeasureError, fit_sine, histogram_dnl, reversals, step_dnl, supply_power_mw, transition_dnl

CASES = Path(__file__).parent / "cases"


def read_codes(name):
    return [int(line) for line in (CASES / name).read_text().split("\n") if line and not line.startswith("#")]


def test_ideal_sine_fits_within_half_an_lsb_and_gives_about_ten_bits():
    fit = fit_sine(read_codes("sine_ideal_64.txt"), 13)
    assert fit.max_error <= 0.6
    assert 9.3 <= fit.enob <= 10.6
    assert fit.amplitude == pytest.approx(0.6 * 10 ** (-1 / 20) / (1.2 / 1024), rel=0.01)


def test_a_spike_of_six_codes_shows_in_the_fit_error():
    fit = fit_sine(read_codes("sine_spike_64.txt"), 13)
    assert 5.0 <= fit.max_error <= 6.5
    assert fit.enob < fit_sine(read_codes("sine_ideal_64.txt"), 13).enob - 1


def test_fit_offset_and_phase_are_free():
    codes = [round(500 + 300 * math.cos(2 * math.pi * 13 * k / 64 + 1.0)) for k in range(64)]
    fit = fit_sine(codes, 13)
    assert fit.offset == pytest.approx(500, abs=0.2)
    assert fit.phase == pytest.approx(1.0, abs=0.01)
    assert fit.max_error <= 0.7   # rounding error plus the fit's own small bias


@pytest.mark.parametrize("codes, cycles, says", [
    ([], 13, "at least"),
    ([500] * 10, 3, "at least"),
    (list(range(100, 164)), 16, "share no factor"),
    (list(range(100, 164)), 13.5, "whole number"),
    (list(range(100, 164)), 40, "below N/2"),
    ([1024] + [500] * 63, 13, "outside 0..1023"),
    ([-1] + [500] * 63, 13, "outside 0..1023"),
    ([500.5] + [500] * 63, 13, "not a whole number"),
    (["x"] + [500] * 63, 13, "not a number"),
    ([500] * 64, 13, "no sine"),
])
def test_malformed_sine_records_are_refused_with_a_reason(codes, cycles, says):
    with pytest.raises(MeasureError, match=says):
        fit_sine(codes, cycles)


def test_ramp_histogram_finds_the_missing_code_and_the_wide_one():
    result = histogram_dnl(read_codes("ramp_missing_150.txt"), "ramp")
    assert result.missing == [150]
    dnl = dict(zip(range(result.first, result.last + 1), result.dnl))
    assert dnl[150] == pytest.approx(-1)
    assert dnl[160] == pytest.approx(0.5, abs=0.02)
    assert dnl[161] == pytest.approx(-0.5, abs=0.02)
    assert result.max_dnl == pytest.approx(1, abs=0.02)


def test_sine_histogram_of_an_ideal_converter_is_flat():
    count = 20011
    codes = [min(1023, max(0, math.floor(500 * math.sin(2 * math.pi * 1999 * k / count) + 512.3))) for k in range(count)]
    result = histogram_dnl(codes, "sine")
    assert result.max_dnl < 0.1
    assert result.missing == []


def test_histogram_refuses_too_few_hits():
    with pytest.raises(MeasureError, match="hits a code"):
        histogram_dnl(list(range(100, 200)), "ramp")


def test_step_estimator_rounds_a_known_drop_to_an_eighth_of_an_lsb():
    """Design review DR-4: the test-mode figure resolves 1/8 LSB, so it lies within 1/8 of the truth."""
    case = json.loads((CASES / "steps_drop_256p3.json").read_text())
    result = step_dnl(case["pairs"])
    assert abs(result.dnl - case["true_dnl"]) <= 1 / 8
    assert (result.dnl * 8) == pytest.approx(round(result.dnl * 8))


@pytest.mark.parametrize("true", [-0.45, -0.2, 0.0, 0.13, 0.3, 0.49])
def test_step_estimator_over_drops(true):
    pairs = [[math.floor(x + 256 + true), math.floor(x)] for x in (37.01 + level / 8 for level in range(8))]
    assert abs(step_dnl(pairs).dnl - true) <= 1 / 8


def test_step_estimator_refuses_short_or_bad_records():
    with pytest.raises(MeasureError, match="at least 8"):
        step_dnl([[300, 44]] * 7)
    with pytest.raises(MeasureError, match="above 511"):
        step_dnl([[600, 44]] * 8)
    with pytest.raises(MeasureError, match="not a pair"):
        step_dnl([[300]] * 8)


def test_staircase_dnl_of_a_wide_and_a_missing_code():
    lsb = 1.0
    levels = [k / 8 for k in range(40)]
    # codes: 0 below 1.0, 1 up to 2.5 (1.5 wide), 2 skipped, 3 from 2.5, 4 from 4.0
    codes = [0 if v < 1 else 1 if v < 2.5 else 3 if v < 4 else 4 for v in levels]
    dnl = transition_dnl(levels, codes, lsb)
    assert dnl[1] == pytest.approx(0.5)
    assert dnl[2] == pytest.approx(-1)
    assert dnl[3] == pytest.approx(0.5)


def test_staircase_dnl_counts_a_code_that_comes_back():
    lsb = 1.0
    levels = [k / 4 for k in range(13)]
    # 11 read five times (once after a 12), 12 three times
    codes = [10, 10, 11, 11, 12, 11, 11, 11, 12, 12, 13, 13, 13]
    dnl = transition_dnl(levels, codes, lsb)
    assert dnl == {11: pytest.approx(0.25), 12: pytest.approx(-0.25)}
    assert reversals(codes) == 1
    assert reversals(list(reversed(codes))) == 4


def test_staircase_refuses_falling_levels_or_too_few_codes():
    with pytest.raises(MeasureError, match="do not increase"):
        transition_dnl([0, 2, 1, 3], [1, 2, 3, 4], 1.0)
    with pytest.raises(MeasureError, match="fewer than two"):
        transition_dnl([0, 1, 2, 3], [5, 5, 6, 6], 1.0)


def test_power_of_a_steady_current():
    times = [k * 1e-9 for k in range(1001)]
    assert supply_power_mw(times, [1e-3] * 1001, 1.8, 100e-9, 4) == pytest.approx(1.8)


def test_power_refuses_a_window_outside_the_record_or_a_reversed_sign():
    times = [k * 1e-9 for k in range(101)]
    with pytest.raises(MeasureError, match="outside"):
        supply_power_mw(times, [1e-3] * 101, 1.8, 0, 1)
    with pytest.raises(MeasureError, match="sign"):
        supply_power_mw(times, [-1e-3] * 101, 1.8, 0, 1, period=50e-9)
