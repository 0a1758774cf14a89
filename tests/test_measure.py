import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# BIT COMPARE
def pattern(count, seed=3):
    return list(np.random.default_rng(seed).integers(0, 2, count))


def test_align_finds_latency_and_counts_errors():
    sent = pattern(300)
    received = sent[17:17 + 250]
    received[100] ^= 1
    received[101] ^= 1
    errors, compared, shift = measure.align_and_count(sent, received, 40, range(-50, 50))
    assert shift == 17
    assert errors == 2
    assert compared == 250 - (40 - 17)


def test_align_counts_only_after_settling():
    sent = pattern(200)
    received = list(sent)
    received[5] ^= 1
    errors, compared, _ = measure.align_and_count(sent, received, 40, [0])
    assert errors == 0
    assert compared == 160


def test_inverted_stream_is_not_a_match():
    sent = pattern(200)
    received = [1 - bit for bit in sent]
    errors, _, _ = measure.align_and_count(sent, received, 40, range(-5, 6))
    assert errors > 40


@pytest.mark.parametrize("shifts", [[5, 3], [3, 5]])
def test_align_tie_goes_to_the_smaller_shift(shifts):
    # a period-2 pattern matches at shifts 3 and 5 alike, with equal compared counts
    sent = [0, 1] * 20
    received = [1, 0] * 5
    errors, compared, shift = measure.align_and_count(sent, received, 0, shifts)
    assert (errors, compared, shift) == (0, 10, 3)


@pytest.mark.parametrize("shifts", [[0, 35], [35, 0]])
def test_align_tie_prefers_more_compared_bits(shifts):
    sent = [0, 1] * 20
    received = [0, 1] * 5
    errors, compared, shift = measure.align_and_count(sent, received, 0, shifts)
    assert (errors, compared, shift) == (0, 10, 0)


def test_align_ignores_shifts_that_compare_too_few_bits():
    # one wrong bit at the true shift loses to a shift with 3 matching bits unless least holds it out
    sent = pattern(200)
    received = list(sent)
    received[60] ^= 1
    loose = measure.align_and_count(sent, received, 40, range(-200, 200))
    assert loose[0] == 0 and loose[1] < 20
    assert measure.align_and_count(sent, received, 40, range(-200, 200), least=160) == (1, 160, 0)


def test_align_rejects_garbage():
    with pytest.raises(MeasureError):
        measure.align_and_count([0, 1, 2], [0, 1], 0, [0])
    with pytest.raises(MeasureError):
        measure.align_and_count([], [0, 1], 0, [0])
    with pytest.raises(MeasureError):
        measure.align_and_count([0, 1], [0, 1], 0, [50])
    with pytest.raises(MeasureError):
        measure.align_and_count([0, 1, 1], [0, 1, 1], 0, [0], least=4)


def test_words_keep_bit_zero_first():
    assert measure.words_to_bits([[1, 0, 0, 0], [0, 0, 1, 1]]) == [1, 0, 0, 0, 0, 0, 1, 1]
    with pytest.raises(MeasureError):
        measure.words_to_bits([[1, 0, 0]])


def test_logic_levels():
    assert list(measure.logic_levels([0.05, 1.75, 1.5, 0.3], 1.8)) == [0, 1, 1, 0]
    with pytest.raises(MeasureError):
        measure.logic_levels([0.9], 1.8)


# EYE
def test_eye_height_known_answer():
    # after removing h1 d[n-1] with h1 = 30 mV: ones at 150 and 130 mV, zeros at -140 and -100 mV
    samples = np.array([0.180, 0.100, -0.110, -0.130])
    bits, previous = [1, 1, 0, 0], [1, 0, 1, 0]
    assert measure.eye_height(samples, bits, previous, 0.030) == pytest.approx(0.230)


def test_eye_height_sign_of_h1_matters():
    samples = np.array([0.180, 0.100, -0.110, -0.130])
    bits, previous = [1, 1, 0, 0], [1, 0, 1, 0]
    right = measure.eye_height(samples, bits, previous, 0.030)
    wrong = measure.eye_height(samples, bits, previous, -0.030)
    assert right > wrong + 0.05


def test_eye_height_picks_worst_in_either_order():
    bits, previous = [1, 1, 0, 0], [0, 0, 0, 0]
    forward = measure.eye_height([0.2, 0.1, -0.1, -0.05], bits, previous, 0.0)
    backward = measure.eye_height([0.1, 0.2, -0.05, -0.1], bits, previous, 0.0)
    assert forward == pytest.approx(0.15)
    assert backward == pytest.approx(0.15)


def test_closed_eye_is_negative():
    assert measure.eye_height([0.01, -0.02], [1, 0], [0, 0], 0.0) == pytest.approx(0.03)
    assert measure.eye_height([-0.01, 0.02], [1, 0], [0, 0], 0.0) == pytest.approx(-0.03)


def test_eye_height_rejects_bad_input():
    with pytest.raises(MeasureError):
        measure.eye_height([0.1], [1, 0], [0, 0], 0.0)
    with pytest.raises(MeasureError):
        measure.eye_height([0.1, 0.2], [1, 1], [0, 0], 0.0)


# POWER
def test_energy_known_answer():
    time = np.linspace(0, 100e-9, 1001)
    power = np.where(time < 50e-9, 0.010, 0.030)
    assert measure.energy_per_bit(time, power, 50e-9, 100e-9, 1.6e9) == pytest.approx(0.030 / 1.6e9, rel=1e-3)
    assert measure.energy_per_bit(time, power, 0, 100e-9, 1.6e9) == pytest.approx(0.020 / 1.6e9, rel=0.02)


def test_energy_rejects_window_outside_run():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        measure.energy_per_bit(time, np.ones(11), 5e-9, 20e-9, 1.6e9)
    with pytest.raises(MeasureError):
        measure.energy_per_bit(time, np.ones(11), 0, 5e-9, 0)


# EDGES AND SAMPLES
def test_rising_edges_only_rising():
    time = np.linspace(0, 4, 401)
    square = np.where((time % 2) < 1, 0.0, 1.8)
    edges = measure.rising_edges(time, square, 0.9)
    assert np.allclose(edges, [1.0, 3.0], atol=0.011)


def test_edges_after_known_answer():
    # clock edges every 2 units, starts a little earlier; the edge at 2.9 is the only one in [2.5, 3.5)
    edges = [0.9, 2.9, 4.9, 6.9]
    assert measure.edges_after(edges, [2.5, 0.5, 6.9], 1.0) == pytest.approx([2.9, 0.9, 6.9])


def test_edges_after_rejects_edges_out_of_order():
    with pytest.raises(MeasureError):
        measure.edges_after([2.9, 0.9, 4.9], [0.5], 1.0)


@pytest.mark.parametrize("starts, span", [([0.5, 7.0], 1.0), ([0.5], 2.5), ([0.5], 0.0)])
def test_edges_after_missing_or_extra_edge_fails(starts, span):
    with pytest.raises(MeasureError):
        measure.edges_after([0.9, 2.9, 4.9, 6.9], starts, span)


def test_sample_outside_run_fails():
    with pytest.raises(MeasureError):
        measure.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [2.0])


# CODES
def test_code_formats():
    assert measure.twos_complement(-1, 9) == [1] * 9
    assert measure.twos_complement(5, 9) == [1, 0, 1, 0, 0, 0, 0, 0, 0]
    assert measure.twos_complement(-256, 9)[-1] == 1
    with pytest.raises(MeasureError):
        measure.twos_complement(256, 9)
    assert measure.sign_magnitude(-6, 5) == (1, [0, 1, 1, 0, 0])
    assert measure.sign_magnitude(6, 5) == (0, [0, 1, 1, 0, 0])
    with pytest.raises(MeasureError):
        measure.sign_magnitude(32, 5)
    assert measure.saturate(300.4, -256, 255) == 255
    assert measure.saturate(-2.5, -256, 255) == -2


# FILES
def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 0 1\n 1e-9 0.5 1.5\n 2e-9 1 2\n")
    wave = measure.read_wrdata(path, ["v(a)", "v(b)"])
    assert wave["v(b)"][2] == 2


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 1\n", " time v(a)\n 0 1\n 1 x\n", " v(a) time\n 0 1\n 1 2\n",
                                  " time v(a)\n 1 1\n 0 2\n"])
def test_read_wrdata_rejects_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(a)"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["v(a)"])


# SWEEPS
def test_switch_point_known_answer():
    assert measure.switch_point([0, 0, 0, 1, 1], [10, 20, 30, 40, 50], 0) == pytest.approx(35)
    assert measure.switch_point([1, 1, 0, 0], [-60, -40, -20, 0], 1) == pytest.approx(-30)


def test_switch_point_direction_matters():
    with pytest.raises(MeasureError):
        measure.switch_point([0, 0, 1, 1], [1, 2, 3, 4], 1)


@pytest.mark.parametrize("bits", [[0, 0, 0, 0], [0, 1, 0, 1], [1, 1, 1, 1], [0]])
def test_switch_point_rejects_unbracketed(bits):
    with pytest.raises(MeasureError):
        measure.switch_point(bits, list(range(len(bits))), 0)


def test_switch_point_rejects_mismatched_lengths():
    with pytest.raises(MeasureError):
        measure.switch_point([0, 1], [1, 2, 3], 0)


# BUS ORDER
def test_pattern_mean_known_answer():
    # indices 10 to 17: ones after a one at 12 (even) and 13 (odd), ones after a zero at 11 and 16
    samples = [0.1, 0.2, 0.3, 0.4, -0.5, -0.6, 0.7, -0.8]
    bits = [0, 1, 1, 1, 0, 0, 1, 0]
    previous = [1, 0, 1, 1, 1, 0, 0, 1]
    indices = range(10, 18)
    assert measure.pattern_mean(samples, bits, previous, indices, 0, 1) == pytest.approx(0.3)
    assert measure.pattern_mean(samples, bits, previous, indices, 1, 1) == pytest.approx(0.4)
    assert measure.pattern_mean(samples, bits, previous, indices, 1, 0) == pytest.approx(0.2)
    assert measure.pattern_mean(samples, bits, previous, indices, 0, 0) == pytest.approx(0.7)


@pytest.mark.parametrize("change", [{"samples": [0.1]}, {"parity": 2}, {"before": -1}, {"bits": [0] * 4}])
def test_pattern_mean_rejects_bad_or_empty_input(change):
    arguments = dict(samples=[0.1, 0.2, 0.3, 0.4], bits=[1, 1, 0, 1], previous=[1, 1, 1, 0], indices=range(4),
                     parity=0, before=1)
    arguments.update(change)
    with pytest.raises(MeasureError):
        measure.pattern_mean(**arguments)


def test_bus_order_known_answer():
    samples = [0.30, 0.10, 0.30, 0.10]          # summer output of sent bits 10 to 13
    levels = (0.20, 0.25)                       # even, odd
    good = [1, 0, 1, 0]
    assert measure.bus_order_errors(10, good, 10, samples, levels, 0.01) == 0
    assert measure.bus_order_errors(10, [1, 1, 1, 0], 10, samples, levels, 0.01) == 1


def test_bus_order_catches_swapped_halves():
    samples = [0.22, 0.22, 0.22, 0.22]
    levels = (0.20, 0.25)
    right = [1, 0, 1, 0]
    assert measure.bus_order_errors(0, right, 0, samples, levels, 0.01) == 0
    assert measure.bus_order_errors(0, right, 0, samples, (0.25, 0.20), 0.01) == 4


def test_bus_order_odd_bit_zero_fails_everything():
    assert measure.bus_order_errors(1, [1, 0, 1], 0, [0.3] * 5, (0.2, 0.2), 0.01) == 3


def test_bus_order_guard_skips_ambiguous():
    assert measure.bus_order_errors(0, [0, 0], 0, [0.205, 0.3], (0.2, 0.2), 0.01) == 1


def test_bus_order_rejects_bad_levels():
    with pytest.raises(MeasureError):
        measure.bus_order_errors(0, [0], 0, [0.1], (0.2,), 0.01)


# OPERATING POINT
def test_window_faults_known_answer():
    windows = {"vbn": (0.85, 1.10), "supply mA": (4.0, 12.0)}
    assert measure.window_faults({"vbn": 0.935, "supply mA": 6.7}, windows) == []
    faults = measure.window_faults({"vbn": 0.030, "supply mA": 190.0}, windows)
    assert len(faults) == 2
    assert "vbn 0.03 outside" in faults[1]


@pytest.mark.parametrize("value", [0.84, 1.11, float("nan")])
def test_window_faults_edges(value):
    assert measure.window_faults({"vbn": value}, {"vbn": (0.85, 1.10)})


def test_window_faults_missing_value_or_window():
    assert measure.window_faults({}, {"vbn": (0.85, 1.10)}) == ["vbn has no value"]
    assert measure.window_faults({"vbn": 0.9}, {}) == ["vbn has no window"]
