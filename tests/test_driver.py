import re

import numpy as np
import pytest

from channel import driver
from channel.ngspice import run_deck
from channel.prbs import prbs, prbs7, prbs31

BITS = [1, 0, 1, 1, 0, 0, 0, 1, 0, 1]


def pwl_of(lines, name):
    """Breakpoint times and values of the PWL source named name."""
    text = "\n".join(lines).replace("\n+", " ")
    body = re.search(rf"^V{name} \S+ \S+ pwl\(([^)]*)\)", text, re.M)
    numbers = np.array(body.group(1).split(), dtype=float)
    return numbers[0::2], numbers[1::2]


def differential(lines, times, name="drv"):
    p_times, p_values = pwl_of(lines, f"{name}_p")
    n_times, n_values = pwl_of(lines, f"{name}_n")
    return np.interp(times, p_times, p_values) - np.interp(times, n_times, n_values)


# PWL SOURCES
def test_zero_before_pattern():
    lines = driver.driver_lines(BITS, "a", "b", common=0.9, lead_in=2e-9)
    times = np.linspace(0, driver.pattern_start(2e-9), 1001)
    assert np.all(differential(lines, times) == 0.0)
    p_times, p_values = pwl_of(lines, "drv_p")
    assert p_values[0] == 0.9 and p_times[0] == 0


def test_legs_antisymmetric():
    lines = driver.driver_lines(BITS, "a", "b", common=0.7)
    p_times, p_values = pwl_of(lines, "drv_p")
    n_times, n_values = pwl_of(lines, "drv_n")
    assert np.array_equal(p_times, n_times)
    assert np.allclose(p_values + n_values, 1.4)


def test_amplitude_and_polarity():
    lines = driver.driver_lines(BITS, "a", "b")
    centres = [driver.bit_centre(index) for index in range(len(BITS))]
    expected = np.where(np.array(BITS) == 1, 0.8, -0.8)
    assert np.allclose(differential(lines, centres), expected)


def test_edges():
    lines = driver.driver_lines(BITS, "a", "b", bit_period=500e-12, edge=100e-12)
    p_times, p_values = pwl_of(lines, "drv_p")
    ramps = np.flatnonzero(np.diff(p_values) != 0)
    assert np.allclose(np.diff(p_times)[ramps] / 100e-12, 1)
    starts = (p_times[ramps] - driver.pattern_start()) / 500e-12
    assert np.allclose(starts, np.round(starts), atol=1e-6)


def test_coupling_charge():
    plain = [line for line in driver.driver_lines(BITS, "a", "b") if line.startswith("C")]
    assert plain and not any("ic=" in line for line in plain)
    charged = [line for line in driver.driver_lines(BITS, "a", "b", common=0.2, load_common=1.15)
               if line.startswith("C")]
    assert [line.split()[-1] for line in charged] == ["ic=-0.95", "ic=-0.95"]


def test_bad_bits():
    with pytest.raises(ValueError):
        driver.driver_lines([1, 2], "a", "b")
    with pytest.raises(ValueError):
        driver.driver_lines([], "a", "b")


# SIMULATED INTO A MATCHED LOAD
@pytest.fixture(scope="module")
def loaded(tmp_path_factory):
    bits = prbs7(127)
    deck = "\n".join([
        "* driver into a matched load",
        *driver.driver_lines(bits, "padp", "padn", common=0.9),
        "Rtp padp ct 50",
        "Rtn padn ct 50",
        "Rcm ct vcm 1k",
        "Vcm vcm 0 1.1",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"tran 2p {driver.bit_centre(127):.6g} 0 2p",
        "write load.raw v(padp) v(padn)",
        ".endc",
        ".end",
    ])
    (vectors,) = run_deck(deck, ["load.raw"], tmp_path_factory.mktemp("driver"), "driver")
    return bits, vectors["time"], vectors["v(padp)"] - vectors["v(padn)"]


def test_loaded_zero_start(loaded):
    _, times, difference = loaded
    assert abs(difference[times < driver.pattern_start()]).max() < 1e-9


def test_loaded_levels(loaded):
    bits, times, difference = loaded
    centres = np.interp([driver.bit_centre(index) for index in range(len(bits))], times, difference)
    expected = np.where(np.array(bits) == 1, 0.4, -0.4)
    assert np.allclose(centres, expected, atol=0.01)
    compared = times > driver.pattern_start()
    assert abs(np.mean(difference[compared])) < 0.01


def test_loaded_edge_time(loaded):
    bits, times, difference = loaded
    rise = bits.index(1)
    start = driver.pattern_start() + rise * driver.BIT_PERIOD
    window = (times > start - 50e-12) & (times < start + 150e-12)
    low, high = np.interp([-0.24, 0.24], difference[window], times[window])
    assert high - low == pytest.approx(60e-12, abs=3e-12)


@pytest.mark.parametrize("step", ["1p", "2p", "5p"])
def test_no_breakpoint_abort(tmp_path, step):
    # 200 ps edges with a 2 ps step made ngspice abort before the breakpoints were detuned
    deck = "\n".join([
        "* driver breakpoints",
        *driver.driver_lines(prbs7(60), "padp", "padn", edge=200e-12, common=0.9),
        "Rtp padp ct 50",
        "Rtn padn ct 50",
        "Rcm ct vcm 1k",
        "Vcm vcm 0 1.1",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"tran {step} {driver.bit_centre(60, edge=200e-12):.6g}",
        "write step.raw v(padp)",
        ".endc",
        ".end",
    ])
    run_deck(deck, ["step.raw"], tmp_path, "step")


# PRBS
def test_prbs7_period():
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(bits[:127] != bits[period:period + 127] for period in (1, 7, 63, 126))


def test_prbs7_recurrence():
    bits = prbs7(300, seed=0x15)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 300))


def test_prbs31_recurrence_and_balance():
    bits = prbs31(20000, seed=12345)
    assert all(bits[n] == bits[n - 28] ^ bits[n - 31] for n in range(31, 20000))
    assert abs(sum(bits) / len(bits) - 0.5) < 0.02


def test_prbs_seeds():
    assert prbs31(100, seed=7) == prbs31(100, seed=7)
    assert prbs31(100, seed=7) != prbs31(100, seed=8)
    with pytest.raises(ValueError):
        prbs7(10, seed=0)
    with pytest.raises(ValueError):
        prbs7(10, seed=1 << 7)
    with pytest.raises(ValueError):
        prbs(9, 10)
