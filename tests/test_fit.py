import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "lane"))

import fit  # noqa: E402
from measure import MeasureError  # noqa: E402

UI = 625e-12


def cursors(values):
    full = {k: 0.0 for k in range(-2, fit.TAIL + 1)}
    full.update(values)
    return fit.Cursors(0.0, full)


def test_zero_force_known_answer():
    codes = fit.zero_force(cursors({0: 0.150, 1: 0.060, 2: 0.020, 5: 0.0075, 3: 0.002}),
                           h2_lsb=0.002, slide_lsb=0.0006, threshold_lsb=0.002)
    assert codes.h2_code == 10
    assert codes.slide_position == 5
    assert codes.slide_code == 13
    assert codes.threshold_a == 30 and codes.threshold_b == -30
    assert codes.level_even == 105 and codes.level_odd == 45
    assert codes.residual == pytest.approx(0.002 + 0.0003, abs=1e-6)


def test_negative_taps_give_negative_codes():
    codes = fit.zero_force(cursors({0: 0.150, 1: 0.060, 2: -0.020, 7: -0.006}), 0.002, 0.0006, 0.002)
    assert codes.h2_code == -10
    assert codes.slide_position == 7
    assert codes.slide_code == -10


@pytest.mark.parametrize("first,second", [(4, 8), (8, 4)])
def test_slide_takes_the_larger_cursor_in_either_order(first, second):
    codes = fit.zero_force(cursors({0: 0.15, first: 0.007, second: 0.004}), 0.002, 0.0006, 0.002)
    assert codes.slide_position == first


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
