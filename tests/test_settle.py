import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from settle import settle_times  # noqa: E402
from measure import MeasureError, crossings  # noqa: E402

VDD = 1.8


def stepped(first_rise, tau_rise, tau_fall, rise_at=2e-9, fall_at=7e-9, stop=12e-9, step=1e-12):
    """Drive with a rise then a fall (or the reverse), and an output that settles exponentially."""
    time = np.arange(0, stop, step)
    if first_rise:
        drive = np.where((time >= rise_at) & (time < fall_at), VDD, 0.0)
    else:
        drive = np.where((time >= rise_at) & (time < fall_at), 0.0, VDD)
    output = np.full_like(time, 0.1 if first_rise else -0.1)
    for at, tau, target, start in ((rise_at, tau_rise if first_rise else tau_fall, -0.1 if first_rise else 0.1,
                                    0.1 if first_rise else -0.1),
                                   (fall_at, tau_fall if first_rise else tau_rise, 0.1 if first_rise else -0.1,
                                    -0.1 if first_rise else 0.1)):
        after = time >= at
        output[after] = target + (start - target) * np.exp(-(time[after] - at) / tau)
    return time, output, drive


def test_known_settling():
    # 0.2 V step, 62 steps: band 3.23 mV, so settling is tau ln(0.2 / 3.23e-3) = 4.13 tau
    time, output, drive = stepped(True, 50e-12, 100e-12)
    results, lsb = settle_times(time, output, drive, VDD, 62)
    assert lsb == pytest.approx(0.2 / 62, rel=1e-3)
    assert results["rise"] == pytest.approx(50e-12 * np.log(62), abs=3e-12)
    assert results["fall"] == pytest.approx(100e-12 * np.log(62), abs=3e-12)


def test_edges_in_either_order():
    time, output, drive = stepped(False, 50e-12, 100e-12)
    results, _ = settle_times(time, output, drive, VDD, 62)
    assert results["rise"] == pytest.approx(50e-12 * np.log(62), abs=3e-12)
    assert results["fall"] == pytest.approx(100e-12 * np.log(62), abs=3e-12)


def test_crossing_senses():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    edges, senses = crossings(time, np.array([0.0, 1.8, 1.8, 0.0]), 0.9)
    assert list(edges) == [0.5, 2.5]
    assert list(senses) == [1, -1]


def test_no_edges_fails():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(MeasureError):
        settle_times(time, np.zeros_like(time), np.zeros_like(time), VDD, 62)


def test_flat_output_fails():
    time, _, drive = stepped(True, 50e-12, 100e-12)
    with pytest.raises(MeasureError):
        settle_times(time, np.zeros_like(time), drive, VDD, 62)
