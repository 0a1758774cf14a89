import sys
from pathlib import Path

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).resolve().parent.parent / folder) for folder in ("lane", "benches")]

import fit  # noqa: E402
from measure import MeasureError  # noqa: E402

UI = 625e-12


def cursors(values):
    full = {k: 0.0 for k in range(-2, fit.TAIL + 1)}
    full.update(values)
    return fit.Cursors(0.0, full)


def test_zero_force_known_answer():
    codes = fit.zero_force(cursors({0: 0.150, 1: 0.060, 2: 0.0041, 5: 0.0075, 3: 0.002}),
                           h2_lsb=0.002, slide_lsb=0.0006, threshold_lsb=0.002)
    assert codes.h2_code == 2
    assert codes.slide_position == 5
    assert codes.slide_code == 13
    assert codes.threshold_a == 30 and codes.threshold_b == -30
    assert codes.level_even == 105 and codes.level_odd == 45
    assert codes.residual == pytest.approx(0.002 + 0.0001 + 0.0003, abs=1e-6)


def test_negative_taps_give_negative_codes():
    codes = fit.zero_force(cursors({0: 0.150, 1: 0.060, 2: -0.006, 7: -0.006}), 0.002, 0.0006, 0.002)
    assert codes.h2_code == -3
    assert codes.slide_position == 7
    assert codes.slide_code == -10


@pytest.mark.parametrize("first,second", [(4, 8), (8, 4)])
def test_slide_takes_the_larger_isolated_cursor_in_either_order(first, second):
    codes = fit.zero_force(cursors({0: 0.15, first: 0.007, second: 0.004}), 0.002, 0.0006, 0.002)
    assert codes.slide_position == first


def test_excess_known_answer():
    # excess at 5 is |-0.012 - (0.006 + 0.004) / 2| = 17 mV, at 3 only |-0.009 - (-0.002 + -0.006) / 2| = 5 mV
    values = {2: -0.002, 3: -0.009, 4: -0.006, 5: -0.012, 6: 0.004, 7: 0.0, 8: 0.0, 9: 0.0}
    assert fit.slide_position(values) == 5


@pytest.mark.parametrize("echo", [5, 7])
def test_echo_wins_over_a_larger_smooth_tail(echo):
    # a decaying tail from h3 = 9 mV is larger than the 4 mV echo, but has little excess
    tail = {k: 0.009 * 0.5 ** (k - 3) for k in range(2, 25)}
    tail[echo] -= 0.004
    codes = fit.zero_force(cursors({0: 0.15, 1: 0.02, **tail}), 0.002, 0.0006, 0.002)
    assert abs(tail[3]) > abs(tail[echo])
    assert codes.slide_position == echo


@pytest.mark.parametrize("first,second", [(4, 6), (6, 4)])
def test_excess_picks_the_larger_bump_in_either_order(first, second):
    values = {k: 0.0 for k in range(2, 10)}
    values[first], values[second] = 0.006, -0.004
    assert fit.slide_position(values) == first


def test_excess_takes_h2_as_the_neighbour_of_3():
    # the drop from h2 = 20 mV to h3 = 0 is an excess of 10 mV at 3, larger than the 6 mV bump at 6
    assert fit.slide_position({2: 0.020, 3: 0.0, 4: 0.0, 5: 0.0, 6: 0.006, 7: 0.0, 8: 0.0, 9: 0.0}) == 3
    assert fit.slide_position({2: 0.010, 3: 0.0, 4: 0.0, 5: 0.0, 6: 0.006, 7: 0.0, 8: 0.0, 9: 0.0}) == 6


@pytest.mark.parametrize("sign", [1, -1])
def test_excess_tie_goes_to_the_earlier_cursor(sign):
    values = {k: 0.0 for k in range(2, 10)}
    values[4], values[7] = 0.005 * sign, -0.005 * sign
    assert fit.slide_position(values) == 4


def test_excess_needs_the_neighbours():
    with pytest.raises(MeasureError):
        fit.slide_position({k: 0.0 for k in range(3, 9)})


def test_echo_cursor_on_a_three_lobed_echo():
    time = np.arange(0, 30 * UI, 1e-12)
    phase = 3 * UI + 80e-12
    centre = phase + 5 * UI
    echo = sum(level * np.exp(-((time - centre - shift * UI) / (0.35 * UI)) ** 2)
               for level, shift in ((0.008, -1), (-0.015, 0), (0.006, 1)))
    assert fit.echo_cursor(time, echo, phase, UI, last=20) == 5
    # a positive side lobe larger than the centre lobe, before it and after it
    for shift in (-1, 1):
        larger = echo + 0.012 * np.exp(-((time - centre - shift * UI) / (0.35 * UI)) ** 2)
        assert fit.echo_cursor(time, larger, phase, UI, last=20) == 5
    with pytest.raises(MeasureError):
        fit.echo_cursor(time, abs(echo), phase, UI, last=20)
    assert fit.echo_cursor(time, echo, phase + UI, UI, last=20) == 4


def test_offset_shifts_thresholds():
    plain = fit.zero_force(cursors({0: 0.15, 1: 0.04}), 0.002, 0.0006, 0.002)
    shifted = fit.zero_force(cursors({0: 0.15, 1: 0.04}), 0.002, 0.0006, 0.002, threshold_offset=0.010)
    assert shifted.threshold_a == plain.threshold_a - 5


def test_codes_saturate():
    codes = fit.zero_force(cursors({0: 0.15, 2: 0.2, 1: 0.9}), 0.002, 0.0006, 0.002)
    assert codes.h2_code == 31
    assert codes.threshold_a == 255 and codes.threshold_b == -256


def test_bad_inputs_fail():
    with pytest.raises(MeasureError):
        fit.zero_force(cursors({0: -0.1}), 0.002, 0.0006, 0.002)
    with pytest.raises(MeasureError):
        fit.zero_force(cursors({0: 0.1}), 0.0, 0.0006, 0.002)
    time = np.linspace(0, 5e-9, 100)
    with pytest.raises(MeasureError):
        fit.cursors_at(time, np.zeros(100), 2e-9, UI)


def test_best_phase_finds_peak_of_symmetric_pulse():
    time = np.arange(0, 40 * UI, 1e-12)
    centre = 10 * UI + 100e-12
    pulse = 0.15 * np.exp(-((time - centre) / (0.45 * UI)) ** 2)
    phase = fit.best_phase(time, pulse, UI, 0.002, 0.0006, 0.002)
    assert abs(phase - centre) < UI / 32 + 1e-12
