import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks, eye, lms, model_bench  # noqa: E402
from model import link as model_link  # noqa: E402
from model import params as model_params  # noqa: E402
from model import placement  # noqa: E402
from model import pulse as model_pulse  # noqa: E402
import prbs  # noqa: E402

FIRST = -model_pulse.PRECURSORS
ZERO_CODES = {"ctle_code": 0, "h2_code": 0, "hs_code": 0, "hs_pos": 0, "cal_en": 0, "cal_force": 0,
              "thr_e_a": 0, "thr_e_b": 0, "thr_e_x": 0, "thr_o_a": 0, "thr_o_b": 0, "thr_o_x": 0}


def make_params(**changes):
    """A small parameter set with round numbers: 2.4 mV h2 LSB, 0.6 mV sliding LSB, 2 mV thresholds."""
    frequencies = [1e6, 25e6, 50e6]
    flat = [[1.0, 0.0]] * 3
    values = dict(
        corner="test", vdd=1.8, temp=27, ui=625e-12, frequencies=frequencies,
        transfer={half: {str(c): flat for c in range(8)} for half in ("even", "odd")},
        input_impedance={str(c): [[100.0, 0.0]] * 3 for c in range(8)},
        noise_rms={str(c): 0.0 for c in range(8)},
        h2_lsb=0.0024, slide_lsb=0.0006,
        position_map=[[3 + k, 1] for k in range(6)],
        threshold_lsb={name: 0.002 for name in model_params.SLICERS},
        offsets={name: 0.0 for name in model_params.SLICERS},
        memory={name: 0.0 for name in model_params.SLICERS},
        history_shift={name: [0.0, 0.0] for name in model_params.ERROR_SLICERS},
        memory_tau=20e-9, sampling_delay=105e-12, resolve_time=190e-12, summer_common=1.37,
        sources={}, bring_up_code=3, clock_lead=30e-12)
    values.update(changes)
    return model_params.Params(**values)


def cursor_array(values):
    h = np.zeros(model_pulse.PRECURSORS + model_pulse.POSTCURSORS + 1)
    for k, volts in values.items():
        h[k - FIRST] = volts
    return h


def make_link(values, params=None, pattern="prbs31", seed=3):
    params = params or make_params()
    h = cursor_array(values)
    return model_link.Link(params, lambda code: (h, h), lambda code: (h, h), pattern, seed, noise=False)


def run(link, codes, captures=200):
    outputs, data = [], []
    for _ in range(captures):
        bits, _ = link.capture(codes)
        outputs.extend(link.last_summer)
        data.extend((bits >> i) & 1 for i in range(4))
    return np.array(outputs), np.array(link.sent), np.array(data)


# LINK EQUATIONS
def test_single_cursor_is_the_summer_output():
    output, sent, data = run(make_link({0: 0.3}), ZERO_CODES)
    assert np.allclose(output, 0.3 * (2 * sent - 1))
    assert np.array_equal(data, sent)


def test_h1_mux_picks_slicer_a_after_a_one():
    # With h1 = 0.2 and slicers at +-0.2, a one after a one and a zero after a zero sit 0.1 from the
    # wrong slicer; the mux must pick A (+0.2) after a one and B (-0.2) after a zero.
    codes = dict(ZERO_CODES, thr_e_a=100, thr_o_a=100, thr_e_b=-100, thr_o_b=-100)
    _, sent, data = run(make_link({0: 0.1, 1: 0.2}), codes)
    assert np.array_equal(data[8:], sent[8:])
    _, sent, data = run(make_link({0: 0.1, 1: 0.2}), dict(codes, cal_force=2))
    assert not np.array_equal(data[8:], sent[8:])


def test_h2_code_cancels_its_cursor():
    link = make_link({0: 0.3, 2: 10 * 0.0024})
    output, sent, _ = run(link, dict(ZERO_CODES, h2_code=10))
    assert np.allclose(output[8:], 0.3 * (2 * sent[8:] - 1))
    output, sent, _ = run(make_link({0: 0.3, 2: 10 * 0.0024}), dict(ZERO_CODES, h2_code=-10))
    assert np.allclose(output[8:], 0.3 * (2 * sent[8:] - 1) + 2 * 0.024 * (2 * sent[6:-2] - 1))


def test_sliding_code_cancels_its_cursor_through_the_map():
    codes = dict(ZERO_CODES, hs_code=10, hs_pos=2)
    output, sent, _ = run(make_link({0: 0.3, 5: 0.006}), codes)
    assert np.allclose(output[8:], 0.3 * (2 * sent[8:] - 1))


def test_wrong_map_entry_places_the_tap_elsewhere():
    slipped = make_params(position_map=[[3, 1], [4, 1], [6, 1], [6, 1], [7, 1], [8, 1]])
    codes = dict(ZERO_CODES, hs_code=10, hs_pos=2)
    output, sent, _ = run(make_link({0: 0.3, 5: 0.006}, slipped), codes)
    d = 2 * sent - 1
    assert np.allclose(output[8:], 0.3 * d[8:] + 0.006 * d[3:-5] - 0.006 * d[2:-6])


def test_negative_map_sign_inverts_the_tap():
    inverted = make_params(position_map=[[3, 1], [4, 1], [5, -1], [6, 1], [7, 1], [8, 1]])
    output, sent, _ = run(make_link({0: 0.3, 5: 0.006}, inverted), dict(ZERO_CODES, hs_code=10, hs_pos=2))
    d = 2 * sent - 1
    assert np.allclose(output[8:], 0.3 * d[8:] + 0.012 * d[3:-5])


def test_cal_en_nulls_the_input_and_keeps_offsets():
    params = make_params(offsets=dict(make_params().offsets, e_x=0.004, o_x=-0.004))
    link = make_link({0: 0.3}, params)
    output, _, _ = run(link, dict(ZERO_CODES, cal_en=1), captures=10)
    assert np.all(output == 0)
    errors = [link.capture(dict(ZERO_CODES, cal_en=1))[1] for _ in range(10)]
    # even error slicer sits at +4 mV and odd at -4 mV: bits 1 and 3 are odd
    assert all(error == 0b1010 for error in errors)


def test_threshold_codes_and_offsets():
    params = make_params(offsets=dict(make_params().offsets, e_x=0.010))
    link = make_link({0: 0.3}, params)
    for code, expected in ((144, 1), (146, 0)):
        # 0.3 V against 144 x 2 mV + 10 mV = 298 mV and 146 x 2 mV + 10 mV = 302 mV
        link = make_link({0: 0.3}, params)
        ones = []
        for _ in range(50):
            _, error = link.capture(dict(ZERO_CODES, thr_e_x=code))
            ones += [(error >> i) & 1 for i, bit in enumerate(link.sent[-4:]) if i % 2 == 0 and bit]
        assert set(ones) == {expected}


def test_add_cursor_moves_both_halves():
    link = make_link({0: 0.3})
    run(link, ZERO_CODES, 10)
    link.add_cursor(4, 0.05)
    output, sent, _ = run(link, ZERO_CODES, 50)
    d = 2 * sent[-200:] - 1
    assert np.allclose(output, 0.3 * d + 0.05 * (2 * sent[-204:-4] - 1))


def test_noise_is_seeded_and_sized():
    params = make_params(noise_rms={str(c): 0.002 for c in range(8)})
    h = cursor_array({0: 0.3})
    outputs = []
    for _ in range(2):
        link = model_link.Link(params, lambda code: (h, h), lambda code: (h, h), "prbs31", 5, noise=True)
        output, sent, _ = run(link, ZERO_CODES, 2000)
        outputs.append(output - 0.3 * (2 * sent - 1))
    assert np.array_equal(outputs[0], outputs[1])
    assert np.std(outputs[0]) == pytest.approx(0.002, rel=0.05)


def test_memory_moves_the_trip_against_the_data():
    # -20 mV of memory: after a run of ones the trip falls by up to 10 mV
    params = make_params(memory={name: -0.020 for name in model_params.SLICERS})
    link = make_link({0: 0.3}, params)
    assert link.memory_swing["e_a"] < -0.020
    link.memory_state["e_a"] = 1.0
    assert link.memory_swing["e_a"] / 2 * link.memory_state["e_a"] < -0.010


def error_ones(link, codes, captures, half, before):
    """Error bits of the ones of one half (0 even, 1 odd) that follow a before."""
    found = []
    link.capture(codes)
    for _ in range(captures):
        _, error = link.capture(codes)
        sent = link.sent[-5:]
        found += [(error >> i) & 1 for i in range(4)
                  if (len(link.sent) - 4 + i) % 2 == half and sent[i + 1] == 1 and sent[i] == before]
    return found


@pytest.mark.parametrize("line, shift", [([0.006, 0.0], 0.006), ([-0.006, 0.0], -0.006),
                                         ([-0.0014, 0.00005], 0.006), ([0.0014, -0.00005], -0.006)])
def test_history_shift_moves_the_error_trip_after_a_one(line, shift):
    # ones sit at 0.3 V and the error slicers at 148 x 2 mV = 296 mV, 4 mV under them; the shift
    # is taken at the slicer's own code (-1.4 mV + 148 x 0.05 mV = 6 mV)
    params = make_params(history_shift={"e_x": line, "o_x": line})
    codes = dict(ZERO_CODES, thr_e_x=148, thr_o_x=148)
    after_one = error_ones(make_link({0: 0.3}, params), codes, 100, 0, 1)
    after_zero = error_ones(make_link({0: 0.3}, params), codes, 100, 1, 0)
    assert set(after_one) == {0 if shift > 0 else 1}
    assert set(after_zero) == {1}


def test_history_shift_leaves_the_data_slicers_and_calibration():
    params = make_params(history_shift={"e_x": [0.2, 0.0], "o_x": [0.2, 0.0]})
    _, sent, data = run(make_link({0: 0.3}, params), ZERO_CODES)
    assert np.array_equal(data, sent)
    link = make_link({0: 0.3}, make_params(history_shift={"e_x": [0.2, 0.0], "o_x": [0.2, 0.0]},
                                           offsets=dict(make_params().offsets, e_x=-0.004, o_x=-0.004)))
    link.decisions[-1] = 1
    errors = [link.capture(dict(ZERO_CODES, cal_en=1, cal_force=1))[1] for _ in range(10)]
    assert all(error == 0b1111 for error in errors)


def train_levels(params, cursors, captures=6000):
    """Sign-sign LMS of both levels as the logic runs it: even on ones after a one, odd on ones after a zero."""
    link = make_link(cursors, params, seed=7)
    codes = dict(ZERO_CODES, thr_e_a=20, thr_o_a=20, thr_e_b=-20, thr_o_b=-20, thr_e_x=100, thr_o_x=100)
    trace = []
    link.capture(codes)
    for _ in range(captures):
        _, error = link.capture(codes)
        sent = link.sent[-5:]
        for i in range(4):
            half = "o" if (len(link.sent) - 4 + i) % 2 else "e"
            if sent[i + 1] == 1 and sent[i] == (1 if half == "e" else 0):
                codes[f"thr_{half}_x"] += 1 if (error >> i) & 1 else -1
        trace.append((codes["thr_e_x"], codes["thr_o_x"]))
    settled = np.array(trace[captures // 2:])
    return settled[:, 0].mean(), settled[:, 1].mean()


@pytest.mark.parametrize("shift", [0.012, -0.012])
def test_history_shift_moves_the_trained_level_of_ones_after_a_one(shift):
    # a 1 after a 1 reads 0.34 V and a 1 after a 0 reads 0.26 V; a shift of x moves only the
    # even level, by x / LSB = 6 codes, and h1 with it by half of that
    cursors = {0: 0.3, 1: 0.04}
    plain = train_levels(make_params(), cursors)
    shifted = train_levels(make_params(history_shift={"e_x": [shift, 0.0], "o_x": [shift, 0.0]}), cursors)
    assert plain[0] == pytest.approx(170, abs=1) and plain[1] == pytest.approx(130, abs=1)
    assert shifted[0] - plain[0] == pytest.approx(-shift / 0.002, abs=1)
    assert shifted[1] == pytest.approx(plain[1], abs=1)



# ERROR SLICERS AT THE CLOCK EDGE
def edge_link(sample, edge, params=None, seed=3):
    """A link whose summer output has h0 = sample at the sampling instant and h0 = edge at the clock edge."""
    h, g = cursor_array({0: sample}), cursor_array({0: edge})
    return model_link.Link(params or make_params(), lambda code: (h, h), lambda code: (g, g), "prbs31", seed,
                           noise=False)


def error_of_ones(link, codes, captures=100):
    found = []
    for _ in range(captures):
        _, error = link.capture(codes)
        found += [(error >> i) & 1 for i in range(4) if link.sent[-4 + i]]
    return found


@pytest.mark.parametrize("sample, edge", [(0.30, 0.26), (0.26, 0.30)])
def test_error_slicers_trip_on_the_clock_edge_value(sample, edge):
    # 2 mV per code: ones read 1 up to code 129 (258 mV) and 0 from code 131 when the edge reads 260 mV
    flip = round(edge / 0.002)
    for code, expected in ((flip - 1, {1}), (flip + 1, {0})):
        codes = dict(ZERO_CODES, thr_e_x=code, thr_o_x=code)
        assert set(error_of_ones(edge_link(sample, edge), codes)) == expected


@pytest.mark.parametrize("sample, edge", [(0.30, 0.26), (0.26, 0.30)])
def test_data_slicers_stay_at_the_sampling_instant(sample, edge):
    flip = round(sample / 0.002)
    for code, ones in ((flip - 1, True), (flip + 1, False)):
        codes = dict(ZERO_CODES, thr_e_a=code, thr_o_a=code, thr_e_b=code, thr_o_b=code)
        output, sent, data = run(edge_link(sample, edge), codes)
        assert np.array_equal(data, sent if ones else np.zeros_like(sent))
        assert np.allclose(output, sample * (2 * sent - 1))


def test_taps_and_noise_reach_both_instants():
    params = make_params(noise_rms={str(c): 0.002 for c in range(8)})
    link = edge_link(0.30, 0.26, params)
    codes = dict(ZERO_CODES, h2_code=10)
    for _ in range(50):
        link.capture(codes)
        assert np.allclose(np.array(link.last_summer) - np.array(link.last_summer_edge), 0.04 * (2 * np.array(link.sent[-4:]) - 1))


def test_added_cursor_takes_its_own_clock_edge_value():
    link = edge_link(0.30, 0.26)
    link.add_cursor(2, 0.010, -0.004)
    link.add_cursor(3, 0.006)
    assert link.cursors(0)[1][2 - FIRST] == pytest.approx(0.010)
    assert link.edge_cursors(0)[1][2 - FIRST] == pytest.approx(-0.004)
    assert link.edge_cursors(0)[0][3 - FIRST] == pytest.approx(0.006)
    assert link.edge_cursors(0)[0][-FIRST] == pytest.approx(0.26)


def test_link_from_ports_takes_the_edge_clock_lead_earlier(monkeypatch):
    # a pulse that rises faster than it falls, so the edge before the instant and the one after differ
    tau = np.arange(16000) * 5e-12
    def lobe(start):
        x = np.clip(tau - start, 0.0, None) / 300e-12
        return x * np.exp(1 - x)

    echo = -0.01 * lobe(3e-9 + 5 * 625e-12)
    shapes = {"port": 0.4 * lobe(3e-9) + echo, "plain": 0.4 * lobe(3e-9)}
    monkeypatch.setattr(model_pulse, "summer_pulse", lambda params, code, port, half="even": (tau, shapes[port]))
    params = make_params(clock_lead=40e-12)
    link = model_link.Link.from_ports(params, "port", "plain", noise=False, phase_code=3)
    before = model_pulse.cursors(tau, shapes["port"], link.phase - 40e-12, params.ui)
    after = model_pulse.cursors(tau, shapes["port"], link.phase + 40e-12, params.ui)
    assert np.abs(before - after).max() > 0.02
    assert np.allclose(link.edge_cursors(3)[1], before)
    assert np.allclose(link.cursors(3)[0], model_pulse.cursors(tau, shapes["port"], link.phase, params.ui))
    assert np.allclose(link.edge_echo, model_pulse.cursors(tau, echo, link.phase - 40e-12, params.ui))
    assert np.allclose(link.echo, model_pulse.cursors(tau, echo, link.phase, params.ui))
    with pytest.raises(model_params.ParamsError, match="clock_lead"):
        model_link.Link.from_ports(make_params(clock_lead=None), "port", "plain", noise=False, phase_code=3)


@pytest.mark.parametrize("lead", [0.0, -1e-12, 105e-12, 200e-12, True, "30e-12"])
def test_clock_lead_outside_the_sampling_delay_fails(lead):
    with pytest.raises(model_params.ParamsError, match="clock_lead"):
        make_params(clock_lead=lead).check()


def test_python_lms_trains_the_levels_on_the_clock_edge_trip():
    # ones after a one read 0.28 V and after a zero 0.24 V at the edge; the even trip sits 6 mV
    # higher after a one and both trips 4 mV lower for the offset, in 2 mV codes
    params = make_params(history_shift={"e_x": [0.006, 0.0], "o_x": [0.006, 0.0]},
                         offsets=dict(make_params().offsets, e_x=-0.004, o_x=-0.004))
    h = cursor_array({0: 0.26, 1: 0.02})
    state = lms.train((h, h), params, 0.001, seed=2, adapt_ui=40_000, track_ui=20_000)
    assert abs(state["level_even"] - (0.28 + 0.004 - 0.006) / 0.002) <= 1
    assert abs(state["level_odd"] - (0.24 + 0.004) / 0.002) <= 1


def test_code_sweep_trains_on_the_clock_edge(monkeypatch):
    # the sampling phase reads 0.30 V, the clock edge 0.26 V and the instant after it 0.34 V
    values = {0.0: 0.30, -30e-12: 0.26, 30e-12: 0.34}

    def cursor_pair(params, code, port, phase=None):
        h = cursor_array({0: values[round(phase or 0.0, 15)], 1: 0.02})
        return phase or 0.0, [h, h]

    monkeypatch.setattr(model_bench, "cursor_pair", cursor_pair)
    monkeypatch.setattr(model_bench, "tail_and_budget", lambda params, code, ports: (0.0, 0.005))
    rows = model_bench.code_sweep(make_params(), "nominal", {})
    codes = rows[0].codes
    assert abs(codes["thr_e_x"] - 140) <= 2 and abs(codes["thr_o_x"] - 120) <= 2

# PATTERNS
def test_prbs_matches_the_project_generator():
    bits, state = model_link.prbs((7, 6), 300, 0x7F)
    assert list(bits) == prbs.prbs7(300)
    more, _ = model_link.prbs((7, 6), 10, state)
    assert list(more) == prbs.prbs7(310)[300:]
    bits, _ = model_link.prbs((31, 28), 500, 0x12345)
    assert list(bits) == prbs.prbs31(500, 0x12345)


def test_prbs7_period():
    bits, _ = model_link.prbs((7, 6), 254, 1)
    assert list(bits[:127]) == list(bits[127:]) and sum(bits[:127]) == 64


# PULSE
def test_symbol_pulse_is_the_driver_bit():
    frequencies = model_pulse.channel_grid()
    tau, p = model_pulse.periodic_response(frequencies, model_pulse.symbol_spectrum(frequencies, 625e-12))
    at = lambda t: float(np.interp(t, tau, p))  # noqa: E731
    assert at(50e-12) == pytest.approx(0.4, abs=0.03)       # halfway up the rising edge
    assert at(360e-12) == pytest.approx(0.8, abs=0.01)
    assert at(675e-12) == pytest.approx(0.4, abs=0.03)      # halfway down the falling edge
    assert abs(at(1.5e-9)) < 0.01 and abs(at(-1e-9 % tau[-1])) < 0.01


def test_matched_load_halves_the_open_voltage():
    params = make_params()
    frequencies = model_pulse.channel_grid()
    port = (frequencies, np.ones(frequencies.size, dtype=complex), np.full(frequencies.size, 100.0 + 0j))
    tau, p = model_pulse.summer_pulse(params, 0, port)
    assert float(np.interp(360e-12, tau, p)) == pytest.approx(0.4, abs=0.01)


def test_cursors_sample_at_phase():
    tau = np.arange(0, 50e-9, 5e-12)
    pulse = np.interp(tau, [1e-9, 2e-9, 3e-9], [0, 1, 0])
    h = model_pulse.cursors(tau, pulse, 2e-9, 0.5e-9)
    assert h[-FIRST] == pytest.approx(1) and h[1 - FIRST] == pytest.approx(0.5) and h[-1 - FIRST] == pytest.approx(0.5)
    with pytest.raises(model_pulse.PulseError):
        model_pulse.cursors(tau, pulse, 0.2e-9, 0.5e-9)


# SEARCH RULES
# A three-lobed echo on a negative tail: leading lobe +12 mV at 4, centre -13 mV at 5, trailing +5 mV at 6.
SIDE_LOBE = {3: -0.008, 4: 0.012, 5: -0.013, 6: 0.005}


def old_rule(h):
    return max(range(3, 9), key=lambda p: abs(2 * h[p - FIRST] - h[p - 1 - FIRST] - h[p + 1 - FIRST]))


def lags(values):
    return {lag: values.get(lag, 0.0) for lag in placement.LAGS}


def test_signed_rule_takes_the_centre_where_the_old_rule_took_the_side_lobe():
    # old rule: |0.024 + 0.008 + 0.013| = 0.045 at 4 against |-0.026 - 0.012 - 0.005| = 0.043 at 5
    h = cursor_array(SIDE_LOBE)
    assert old_rule(h) == 4
    # new rule: 4 and 6 are positive, so only 3 (0.016 + 0.012 = 0.028) and 5 (0.043) score
    search = placement.place_cursors(h, FIRST)
    assert (search.position, search.ambiguous) == (5, False)
    assert search.best == pytest.approx(0.043) and search.second == pytest.approx(0.028)
    assert search.scores[4] == 0 and search.scores[6] == 0


def test_positive_polarity_mirrors_the_rule():
    flipped = cursor_array({k: -v for k, v in SIDE_LOBE.items()})
    search = placement.place_cursors(flipped, FIRST, polarity=1)
    assert search.position == 5 and search.best == pytest.approx(0.043)
    # expecting a negative centre on a positive echo lands on its negative leading lobe
    # (0.024 + 0.008 + 0.013 = 0.045 at 4, against 0.010 + 0.013 = 0.023 at 6)
    search = placement.place_cursors(flipped, FIRST)
    assert search.position == 4 and search.best == pytest.approx(0.045)
    assert search.second == pytest.approx(0.023)


@pytest.mark.parametrize("reverse", [False, True])
def test_larger_centre_wins_in_either_order(reverse):
    # -10 mV alone scores 20 mV, -6 mV alone 12 mV
    values = {4: -0.010, 7: -0.006} if not reverse else {4: -0.006, 7: -0.010}
    search = placement.place(lags(values))
    assert search.position == (4 if not reverse else 7)
    assert search.best == pytest.approx(0.020) and search.second == pytest.approx(0.012)


def test_h2_is_cancelled_before_the_search():
    # h2 = +50 mV would give cursor 3 a score of 50 mV; cancelled, 3 scores 2 x 4 mV - 1 mV = 7 mV
    h = cursor_array({2: 0.05, 3: -0.004, 4: -0.001, 6: -0.005})
    search = placement.place_cursors(h, FIRST)
    assert search.position == 6 and search.best == pytest.approx(0.010)
    assert search.scores[3] == pytest.approx(0.007)


def test_no_echo_falls_under_the_floor():
    # a decaying negative tail is convex, so only cursor 3 scores, against the cancelled h2:
    # 2 x 4 mV - 3 mV = 5 mV
    tail = {3: -0.004, 4: -0.003, 5: -0.00225, 6: -0.0017, 7: -0.0013, 8: -0.001, 9: -0.0008}
    search = placement.place_cursors(cursor_array(tail), FIRST)
    assert search.position == 3 and search.best == pytest.approx(0.005) and search.second == 0
    assert not search.ambiguous and not search.off
    # under the floor the tap stays off, which is no ambiguous search
    search = placement.place_cursors(cursor_array(tail), FIRST, floor=0.006)
    assert search.position == 3 and search.off and not search.ambiguous
    nothing = placement.place_cursors(cursor_array({0: 0.3, 5: 0.004}), FIRST)
    assert nothing.position is None and nothing.off and not nothing.ambiguous


def test_margin_and_ties():
    # scores 20 and 12: a lead of 8 passes a margin of 8 and fails one of 8.001
    values = lags({4: -0.010, 7: -0.006})
    assert not placement.place(values, margin=0.008).ambiguous
    assert placement.place(values, margin=0.00801).ambiguous
    # a winner equal to the floor has reached it, as in the logic
    assert not placement.place(values, floor=0.02).off
    assert placement.place(values, floor=0.02001).off
    tie = placement.place(lags({4: -0.010, 7: -0.010}), margin=0.001)
    assert tie.position == 4 and tie.ambiguous and not tie.off


def test_the_three_ends_of_a_search():
    # scores 20 at 4 and 12 at 7, floor 15 and margin 5 place 4
    values = lags({4: -0.010, 7: -0.006})
    ends = lambda search: (search.position, search.ambiguous, search.off)
    assert ends(placement.place(values, floor=0.015, margin=0.005)) == (4, False, False)
    # the margin judges only a winner at or above the floor
    assert ends(placement.place(values, floor=0.015, margin=0.009)) == (4, True, False)
    assert ends(placement.place(values, floor=0.025, margin=0.009)) == (4, False, True)
    # a tied winner is ambiguous at any score, a tied runner-up does not matter
    assert ends(placement.place(values, floor=0.025, tied={4, 5})) == (4, True, False)
    assert ends(placement.place(values, floor=0.015, tied={4, 5})) == (4, True, False)
    assert ends(placement.place(values, floor=0.015, margin=0.005, tied={7, 8})) == (4, False, False)
    # with nothing scored there is no winner to be tied
    assert ends(placement.place(lags({}), floor=0.015, tied={3, 4})) == (None, False, True)


def test_tied_lags_outside_the_search_fail():
    with pytest.raises(ValueError):
        placement.place(lags({4: -0.010}), tied={1, 4})


@pytest.mark.parametrize("change", [
    lambda c: c.pop(9), lambda c: c.update({5: float("nan")}), lambda c: c.update({5: "low"}),
    lambda c: c.update({3: None})])
def test_garbled_correlations_fail(change):
    values = lags({5: -0.010})
    change(values)
    with pytest.raises(ValueError):
        placement.place(values)


@pytest.mark.parametrize("arguments", [dict(polarity=0), dict(polarity=-2), dict(floor=-1.0),
                                       dict(margin=float("nan")), dict(margin="32")])
def test_garbled_settings_fail(arguments):
    with pytest.raises(ValueError):
        placement.place(lags({5: -0.010}), **arguments)


def test_short_cursors_fail():
    with pytest.raises(ValueError):
        placement.place_cursors(np.zeros(10), FIRST)
    with pytest.raises(ValueError):
        placement.place(None)


def test_residual_leaves_the_placed_centre_out():
    # the ideal DFE takes 0, 1, 2 and the centre at 5, so 3, 4 and 6 remain
    h = cursor_array({**SIDE_LOBE, 0: 0.3, 1: 0.02, 2: 0.01})
    assert model_link.residual(h, FIRST) == pytest.approx(0.008 + 0.012 + 0.005)
    assert model_link.residual(h, FIRST, polarity=1) == pytest.approx(0.008 + 0.013 + 0.005)


def test_echo_cursor_of_a_triplet():
    for values in ({4: 0.006, 5: -0.015, 6: 0.009}, {4: 0.009, 5: -0.015, 6: 0.006}):
        assert model_link.echo_cursor_of(cursor_array(values), FIRST) == 5


@pytest.mark.parametrize("reverse", [False, True])
def test_echo_cursor_is_the_negative_centre_lobe(reverse):
    # the positive side lobe is the larger in magnitude
    values = {4: 0.018, 5: -0.015, 6: 0.006} if not reverse else {6: 0.018, 7: -0.015, 8: 0.006}
    assert model_link.echo_cursor_of(cursor_array(values), FIRST) == (5 if not reverse else 7)


def test_echo_cursor_needs_a_negative_lobe():
    with pytest.raises(ValueError):
        model_link.echo_cursor_of(cursor_array({4: 0.006, 5: 0.015}), FIRST)


# EYE
def test_prbs7_eye_of_known_cursors():
    params = make_params()
    codes = dict(ZERO_CODES, thr_e_x=160, thr_o_x=140)   # h1 = 10 codes = 20 mV
    height = eye.prbs7_cursor_eye(cursor_array({0: 0.3, 1: 0.02}), FIRST, codes, params)[0]
    assert height == pytest.approx(0.6)
    height = eye.prbs7_cursor_eye(cursor_array({0: 0.3, 1: 0.02, 2: 0.01}), FIRST, codes, params)[0]
    assert height == pytest.approx(0.58)
    height = eye.prbs7_cursor_eye(cursor_array({0: 0.3, 1: 0.02, 2: 0.012}), FIRST,
                                  dict(codes, h2_code=5), params)[0]
    assert height == pytest.approx(0.6)


def test_sliding_tap_eyes_with_and_without_the_tap(monkeypatch):
    # position 0 is cursor 3; 10 codes of 0.6 mV cancel the 6 mV there, which costs 12 mV of eye when off
    params = make_params()
    h = cursor_array({0: 0.3, 1: 0.02, 3: 0.006})
    monkeypatch.setattr(model_bench, "cursor_pair", lambda params, code, port, phase=None: (0.0, [h, h]))
    codes = dict(ZERO_CODES, thr_e_x=160, thr_o_x=140, hs_code=10, hs_pos=0)
    with_tap, without_tap = model_bench.sliding_tap_eyes(params, codes, None)
    assert with_tap == pytest.approx(0.6)
    assert without_tap == pytest.approx(0.588)
    codes.pop("hs_pos")
    with pytest.raises(KeyError):
        model_bench.sliding_tap_eyes(params, codes, None)


def test_lane_eye_matches_the_lane_definition():
    # one sample of a one at 0.25 and one of a zero at -0.3 with h1 = 0: gap 0.55
    assert eye.eye_height([0.25, -0.3], [1, 0], [1, 1], 0.0) == pytest.approx(0.55)
    assert eye.eye_height([-0.3, 0.25], [0, 1], [1, 1], 0.0) == pytest.approx(0.55)


def test_ber_estimate_is_the_gaussian_tail():
    value = eye.ber_estimate([0.01, -0.01], [1, 0], [1, 1], 0.0, (0.0, 0.0), [0.0, 0.0], 0.01, 625e-12)
    assert value == pytest.approx(0.5 * math.erfc(1 / math.sqrt(2)), rel=1e-6)
    with pytest.raises(Exception):
        eye.ber_estimate([0.01], [1], [1], 0.0, (0.0, 0.0), [0.0], 0.0, 625e-12, jitter_ui=0)


# TRAINING FIGURES AND CODE CHOICE
def sweep_rows(values):
    """values: code -> (eye, tail, budget)."""
    return {code: model_bench.SweepRow(eye_mv, None, tail, budget) for code, (eye_mv, tail, budget) in values.items()}


@pytest.mark.parametrize("reverse", [False, True])
def test_bring_up_code_takes_the_largest_eye_within_budget(reverse):
    # code 7 has the largest eye but a tail of -11.5 mV against 6.7 mV
    rows = {5: (0.52, -0.003, 0.0065), 6: (0.565, -0.0061, 0.0066), 7: (0.595, -0.0115, 0.0067)}
    if reverse:
        rows[5], rows[6] = (0.565, -0.003, 0.0065), (0.52, -0.0061, 0.0066)
    assert model_bench.bring_up_code(sweep_rows(rows)) == ((5 if reverse else 6), True)


def test_bring_up_code_budget_is_strict_and_takes_the_magnitude():
    rows = {6: (0.50, 0.005, 0.005), 7: (0.60, -0.006, 0.005), 3: (0.30, 0.004, 0.005)}
    assert model_bench.bring_up_code(sweep_rows(rows)) == (3, True)
    rows[6] = (0.50, -0.0049, 0.005)
    assert model_bench.bring_up_code(sweep_rows(rows)) == (6, True)
    # a tie in eye goes to the lower code
    rows[3] = (0.50, 0.001, 0.005)
    assert model_bench.bring_up_code(sweep_rows(rows)) == (3, True)


@pytest.mark.parametrize("reverse", [False, True])
def test_bring_up_code_without_a_code_in_budget(reverse):
    # ratios 2.0 and 1.5: the smaller ratio wins although its tail and eye are the larger
    rows = {6: (0.50, 0.004, 0.002), 7: (0.60, -0.009, 0.006)}
    if reverse:
        rows = {6: (0.60, -0.009, 0.006), 7: (0.50, 0.004, 0.002)}
    assert model_bench.bring_up_code(sweep_rows(rows)) == ((6 if reverse else 7), False)


@pytest.mark.parametrize("rows", [{}, {8: (0.5, 0.001, 0.005)}, {7: (float("nan"), 0.001, 0.005)},
                                  {7: (0.5, None, 0.005)}, {7: (0.5, 0.001, 0.0)}])
def test_bring_up_code_fails_on_a_garbled_sweep(rows):
    with pytest.raises(model_bench.BenchError):
        model_bench.bring_up_code(sweep_rows(rows))


def test_print_sweep_names_the_code_and_its_budget(capsys):
    model_bench.print_sweep(sweep_rows({6: (0.565, -0.0061, 0.0066), 7: (0.595, -0.0115, 0.0067)}))
    out, err = capsys.readouterr()
    assert "ctle_code = 6\n" in out and "tail_3ui_mv = -6.10\n" in out and "tail_budget_mv = 6.60\n" in out
    assert "trained_eye_code7_mv = 595.00\n" in out and "tail_3ui_code7_mv = -11.50\n" in out
    assert "tail_in_budget = 1\n" in out and err == ""
    model_bench.print_sweep(sweep_rows({6: (0.50, 0.004, 0.002), 7: (0.60, -0.009, 0.006)}))
    out, err = capsys.readouterr()
    assert "ctle_code = 7\n" in out and "tail_in_budget = 0\n" in out and "no CTLE code" in err


def fake_ports(monkeypatch, tails):
    """cursor_pair stand-in: the channel without echo has tails[code] at 3 UI, the echo at 8 UI is -10 mV."""
    base = {0: 0.3, 1: 0.02, 4: 0.001}

    def cursor_pair(params, code, port, phase=None):
        values = dict(base)
        if port == "plain":
            values[3] = tails[code]
        elif port == "with8":
            values.update({7: 0.004, 8: -0.010, 9: 0.002})
        h = cursor_array(values)
        return 0.0, [h, h]

    monkeypatch.setattr(model_bench, "cursor_pair", cursor_pair)
    return {None: "plain", 8: ("with8", "without8")}


def test_tail_and_budget_known_answer(monkeypatch):
    ports = fake_ports(monkeypatch, {5: -0.006})
    tail, budget = model_bench.tail_and_budget(make_params(), 5, ports)
    assert tail == pytest.approx(-0.006) and budget == pytest.approx(0.005)


def test_code_sweep_keeps_each_codes_tail(monkeypatch):
    tails = {code: -0.002 * code for code in range(8)}
    ports = fake_ports(monkeypatch, tails)
    rows = model_bench.code_sweep(make_params(), "nominal", ports)
    assert sorted(rows) == list(range(8))
    assert [row.tail for row in rows.values()] == pytest.approx([tails[code] for code in range(8)])
    assert all(row.budget == pytest.approx(0.005) for row in rows.values())
    # every code sees the same nominal cursors here, so the eyes agree and the lowest code wins
    assert model_bench.bring_up_code(rows) == (0, True)


def test_settle_ui():
    base = dict(ZERO_CODES, h2_code=10, hs_code=8, hs_pos=2, thr_e_x=170, thr_o_x=150)
    trace = [(0, dict(base, h2_code=0)), (256, dict(base, h2_code=7)), (512, dict(base, h2_code=9)),
             (768, dict(base, hs_code=11)), (1024, base), (1280, base)]
    assert model_bench.settle_ui(trace) == 1024
    trace[3] = (768, dict(base, hs_code=10))
    assert model_bench.settle_ui(trace) == 512
    trace[2] = (512, dict(base, hs_pos=3))
    assert model_bench.settle_ui(trace) == 768
    with pytest.raises(model_bench.BenchError):
        model_bench.settle_ui([])


def test_placement_hit_needs_the_map_and_the_residual():
    params = make_params()
    total = cursor_array({0: 0.3, 5: -0.015})
    echo = cursor_array({5: -0.015})
    result = {"state": "LOCKED", "codes": dict(ZERO_CODES, hs_pos=2, hs_code=-24)}
    placed, value, hit = model_bench.placement_figures(params, result, total, echo, 5)
    assert (placed, hit) == (5, True) and value == pytest.approx(-0.0006)
    result["codes"]["hs_code"] = -10
    assert model_bench.placement_figures(params, result, total, echo, 5)[2] is False
    slipped = make_params(position_map=[[3, 1], [4, 1], [6, 1], [6, 1], [7, 1], [8, 1]])
    result["codes"]["hs_code"] = -24
    placed, _, hit = model_bench.placement_figures(slipped, result, total, echo, 5)
    assert (placed, hit) == (6, False)


def test_python_lms_cancels_h2_and_finds_the_echo():
    params = make_params()
    h = cursor_array({0: 0.3, 1: 0.02, 2: 0.024, 3: 0.004, 4: 0.002, 6: -0.006, 7: 0.001})
    state = lms.train((h, h), params, 0.001, seed=2, adapt_ui=40_000, track_ui=40_000)
    assert state["position"] == 6 and not state["ambiguous"]
    assert abs(state["h2"] - 10) <= 1 and abs(state["slide"] + 10) <= 2
    assert abs(state["level_even"] - 160) <= 2 and abs(state["level_odd"] - 140) <= 2


def test_python_lms_places_the_centre_of_a_triplet():
    params = make_params()
    h = cursor_array({**SIDE_LOBE, 0: 0.3, 1: 0.02})
    assert old_rule(h) == 4
    state = lms.train((h, h), params, 0.001, seed=2, adapt_ui=40_000, track_ui=40_000)
    assert state["position"] == 5 and not state["ambiguous"]
    assert abs(state["slide"] + 22) <= 2


@pytest.mark.parametrize("sign", [-1, 1])
def test_python_lms_follows_the_polarity(sign):
    params = make_params()
    h = cursor_array({0: 0.3, 1: 0.02, 6: sign * 0.006})
    state = lms.train((h, h), params, 0.001, seed=2, adapt_ui=40_000, track_ui=40_000, polarity=sign)
    assert state["position"] == 6 and state["slide"] * sign > 0
    # the other polarity leaves cursor 6 ineligible, so the tap ends on a neighbour or stays off
    state = lms.train((h, h), params, 0.001, seed=2, adapt_ui=40_000, track_ui=40_000, polarity=-sign)
    assert state["search_winner"] in (None, 5, 7)


def test_python_lms_without_echo_leaves_the_tap_off():
    params = make_params()
    h = cursor_array({0: 0.3, 1: 0.02, 3: -0.0015, 4: -0.001, 5: -0.0007})
    state = lms.train((h, h), params, 0.001, seed=2, adapt_ui=40_000, track_ui=40_000)
    assert state["off"] and not state["ambiguous"] and state["slide"] == 0
    assert state["search_best"] < lms.SEARCH_FLOOR
    assert model_bench.lms_placement(params, 7, (h, h), seed=2)[0] is None


# SEARCH CASES OF THE MODEL BENCH
def search_result(state="LOCKED", cause=0, status=0x0406, hs_code=0):
    registers = [0] * 32
    registers[1] = status
    return {"state": state, "cause": cause, "codes": dict(ZERO_CODES, hs_code=hs_code), "registers": registers}


@pytest.mark.parametrize("result, end", [
    (search_result(), "off"),
    (search_result(status=0x0006, hs_code=-12), "placed"),
    (search_result("FAIL", 3, 0x0037), "ambiguous"),
    (search_result("FAIL", 4, 0x0047), "FAIL cause 4"),
    (search_result("FAIL", 3, 0x0437), "FAIL cause 3, STATUS bit 10 set with hs_code 0"),
    (search_result(hs_code=3), "LOCKED cause 0, STATUS bit 10 set with hs_code 3"),
    (search_result("TRACK", 0, 0x0405), "TRACK cause 0, STATUS bit 10 set with hs_code 0"),
    (search_result(status=0x0206), "placed")])            # checker lock, bit 9, is not bit 10
def test_search_end(result, end):
    assert model_bench.search_end(result) == end


def test_search_ends_count_the_misses():
    # the channel without echo must lock with the tap off, the PRBS7 cases must be ambiguous
    assert model_bench.SEARCH_ENDS == {"no_echo": "off", "prbs7_6": "ambiguous", "prbs7_7": "ambiguous"}


@pytest.mark.parametrize("change", [lambda r: r.pop("registers"), lambda r: r["registers"].__setitem__(1, None),
                                    lambda r: r["registers"].__setitem__(1, 1 << 16), lambda r: r.pop("codes"),
                                    lambda r: r.update(registers=[0])])
def test_search_end_of_a_garbled_result_fails(change):
    result = search_result()
    change(result)
    with pytest.raises(model_bench.BenchError):
        model_bench.search_end(result)


# BLOCK MEASUREMENTS
def test_decode_positions():
    table = np.zeros((6, 7))
    for position in range(6):
        table[position, 1:] = 0.0001
        table[position, 1 + position] = -0.036
    assert blocks.decode_positions(table) == [[3 + k, 1] for k in range(6)]
    table[2, 3], table[2, 4] = 0.0001, -0.036          # decode slip: position 2 reads input 6
    table[1, 2] = 0.036                                 # inverted sign at position 1
    assert blocks.decode_positions(table)[1:3] == [[4, -1], [6, 1]]
    table[0, 2] = -0.030                                # two inputs move the output
    with pytest.raises(blocks.MeasureError):
        blocks.decode_positions(table)
    with pytest.raises(blocks.MeasureError):
        blocks.decode_positions(np.zeros((5, 7)))


@pytest.mark.parametrize("codes, trips", [((60, 140), (0.160, 0.420)), ((140, 60), (0.420, 0.160))])
def test_trip_line_known_answer(codes, trips):
    # 260 mV over 80 codes is 3.25 mV per code, and 160 mV at code 60 leaves -35 mV at code 0
    lsb, offset = blocks.trip_line(codes, trips)
    assert lsb == pytest.approx(3.25e-3)
    assert offset == pytest.approx(-0.035)


@pytest.mark.parametrize("codes, trips", [((60, 140), (0.420, 0.160)), ((60, 60), (0.16, 0.17))])
def test_trip_line_rejects_a_falling_or_single_code(codes, trips):
    with pytest.raises(blocks.MeasureError):
        blocks.trip_line(codes, trips)


class SlicerStandIn:
    """Summer output 1.25 x grid index mV + 10 mV per half; the error slicer decides 1 above its trip."""

    def __init__(self, trips, flip=None):
        self.trips, self.flip, self.runs = trips, flip, []

    def __call__(self, indices):
        self.runs.append(indices)
        results = []
        for points, trip in zip(indices, self.trips):
            summer = 0.010 + 1.25e-3 * np.asarray(points, dtype=float)
            decisions = (summer > trip).astype(int)
            if self.flip == "repeats":  # a point tested in an earlier run reads 0 now
                earlier = {point for run in self.runs[:-1] for point in run[len(results)]}
                decisions[[point in earlier for point in points]] = 0
            elif self.flip is not None and len(self.runs) == self.flip:
                decisions[-1] = 0
            results.append((summer, decisions))
        return results


@pytest.mark.parametrize("trips", [(0.0627, 0.1003), (0.1003, 0.0627), (0.0107, 0.1160)])
def test_trip_search_known_answer(trips):
    # 1.25 mV per step: a trip of 62.7 mV lies between steps 42 (62.5 mV) and 43 (63.75 mV)
    stand_in = SlicerStandIn(trips)
    found = blocks.trip_search(stand_in, 2, steps=85, passes=(6, 4, 3))
    for value, trip in zip(found, trips):
        below = math.floor((trip - 0.010) / 1.25e-3)
        assert value == pytest.approx(0.010 + 1.25e-3 * (below + 0.5))
        assert abs(value - trip) <= 1.25e-3 / 2
    assert len(stand_in.runs) == 3
    assert [len(points) for points in stand_in.runs[0]] == [6, 6]
    assert all(len(points) <= 4 for run in stand_in.runs[1:] for points in run)


def test_trip_search_closes_on_every_step():
    for step in range(85):
        trip = 0.010 + 1.25e-3 * (step + 0.3)
        found = blocks.trip_search(SlicerStandIn((trip, trip)), 2)
        assert found == pytest.approx([0.010 + 1.25e-3 * (step + 0.5)] * 2)


def test_trip_search_ignores_the_repeats_of_a_closed_bracket():
    # after two runs half 0 is left with steps 17 to 20 and half 1 with 20 to 24, so the last run
    # tests two points for half 0 and three for half 1; the repeat of step 20 reads 0 there
    trips = (0.010 + 1.25e-3 * 18.3, 0.010 + 1.25e-3 * 22.3)
    stand_in = SlicerStandIn(trips, flip="repeats")
    found = blocks.trip_search(stand_in, 2)
    assert found == pytest.approx([0.010 + 1.25e-3 * 18.5, 0.010 + 1.25e-3 * 22.5])
    assert stand_in.runs[2] == [[18, 19, 20], [21, 22, 23]]


@pytest.mark.parametrize("trips", [(0.2, 0.05), (0.05, 0.005), (0.05, 0.12)])
def test_trip_search_fails_without_a_trip_in_the_span(trips):
    # the grid runs from 10 mV (step 0) to 116.25 mV (step 85)
    with pytest.raises(blocks.MeasureError):
        blocks.trip_search(SlicerStandIn(trips), 2)


def test_trip_search_fails_on_a_decision_that_falls_back():
    with pytest.raises(blocks.MeasureError):
        blocks.trip_search(SlicerStandIn((0.05, 0.06), flip=2), 2)


def test_trip_search_fails_on_an_open_bracket():
    with pytest.raises(blocks.MeasureError):
        blocks.trip_search(SlicerStandIn((0.05, 0.06)), 2, passes=(6, 2))


def test_bit_steps_put_the_previous_bit_in_the_ui_before_the_test():
    edges = np.array([3e-9, 4.25e-9])
    levels, times = blocks.bit_steps([(-0.1, 0.1), (0.2, 0.2)], edges, 100e-12)
    assert levels == [-0.1, -0.1, 0.1, 0.2, 0.2]
    # test bits start half a UI (312.5 ps) before the sampling instant at edge + 100 ps
    assert times == pytest.approx([0.0, 2.1625e-9, 2.7875e-9, 3.4125e-9, 4.0375e-9])
    assert np.diff(times[1:]) == pytest.approx([blocks.UI] * 3)
    with pytest.raises(blocks.MeasureError):
        blocks.bit_steps([(-0.23, 0.1)], edges, 100e-12)
    with pytest.raises(blocks.MeasureError):
        blocks.bit_steps([(-0.23, 0.1)], np.array([0.5e-9]), 0.0)


class HalvesStandIn:
    """Summer output 1.3 x the test input; each copy's error slicer trips at its own level after a 0 and after a 1."""

    def __init__(self, trips):
        self.trips, self.calls = trips, []

    def __call__(self, setup, name, tests, delay):
        self.calls.append((name, tests, delay))
        results = []
        for pairs, (after_zero, after_one) in zip(tests, self.trips):
            summer = np.array([1.3 * level for _, level in pairs])
            trip = np.array([after_one if previous > 0 else after_zero for previous, _ in pairs])
            results.append((summer, (summer > trip).astype(int)))
        return results


@pytest.mark.parametrize("shifts", [(0.006, 0.018), (0.018, 0.006), (-0.008, -0.004)])
def test_error_slicer_lines_known_answer(monkeypatch, shifts):
    # trips of 160 mV at code 60 and 420 mV at code 140 after a 0: 3.25 mV per code and -35 mV
    stand_in = HalvesStandIn([(0.160, 0.160 + shifts[0]), (0.420, 0.420 + shifts[1])])
    monkeypatch.setattr(blocks, "halves_run", stand_in)
    lsb, offset, line, found = blocks.error_slicer_lines(None, 2.0e-3, 110e-12)
    steps = [1.3 * 2.2 * code * 2.0e-3 / 85 for code in blocks.ERROR_CODES]   # grid steps at the summer output
    assert lsb == pytest.approx(3.25e-3, abs=steps[1] / 80)
    assert offset == pytest.approx(-0.035, abs=steps[1])
    assert found == pytest.approx(shifts, abs=steps[1])
    assert found[0] == pytest.approx(shifts[0], abs=steps[0])
    # 6 and 18 mV at codes 60 and 140 is 0.15 mV per code and -3 mV at code 0
    slope = (shifts[1] - shifts[0]) / 80
    assert line[1] == pytest.approx(slope, abs=2 * steps[1] / 80)
    assert line[0] + 60 * line[1] == pytest.approx(found[0])
    assert line[0] + 140 * line[1] == pytest.approx(found[1])
    assert len(stand_in.calls) == len(blocks.SEARCH_PASSES)
    for name, tests, delay in stand_in.calls:
        assert delay == 110e-12 and len(tests) == 2
        assert [previous / level for previous, level in tests[0]] == [-1, 1] * (len(tests[0]) // 2)
        assert len(tests[0]) == len(tests[1]) and len(tests[0]) <= 2 * blocks.SEARCH_PASSES[0]


def test_memory_figures():
    period, tau = 1.25e-9, 20e-9
    ratio = math.exp(-period / tau)
    values, value = [], 0.0
    for k in range(48):
        values.append(value)
        target = -0.010 if k < 23 else 0.010
        value = target + (value - target) * ratio
    memory, fitted = blocks.memory_figures(values, 24, period)
    assert memory == pytest.approx(np.mean(values[20:24]) - np.mean(values[44:48]))
    assert -0.016 < memory < -0.010
    assert fitted == pytest.approx(tau, rel=1e-6)
    flat = [0.001 * (-1) ** k for k in range(48)]                 # scatter and no decay
    assert blocks.memory_figures(flat, 24, period) == (pytest.approx(0.0), 24 * period)
    fast = [0.001 * (k % 3 == 0) for k in range(48)]               # scatter that fits a fast decay
    assert blocks.memory_figures(fast, 24, period)[1] == 24 * period
    with pytest.raises(blocks.MeasureError):
        blocks.memory_figures(values[:40], 24, period)


def test_read_complex(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(a) v(a) v(b) v(b)\n 1e6 1 2 3 4\n 2e6 5 6 7 8\n")
    columns = blocks.read_complex(path, ["v(a)", "v(b)"])
    assert columns["v(a)"][1] == 5 + 6j and columns["v(b)"][0] == 3 + 4j
    path.write_text(" frequency v(a) v(a)\n 1e6 1 2 3\n")
    with pytest.raises(blocks.MeasureError):
        blocks.read_complex(path, ["v(a)"])
    with pytest.raises(blocks.MeasureError):
        blocks.read_complex(tmp_path / "missing.txt", ["v(a)"])


# PARAMETER FILES
def test_params_round_trip(tmp_path):
    params = make_params()
    params.save(tmp_path / "p.json")
    again = model_params.Params.load(tmp_path / "p.json")
    assert again == params


def test_missing_or_garbled_params_fail(tmp_path):
    with pytest.raises(model_params.ParamsError):
        model_params.Params.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{ not json")
    with pytest.raises(model_params.ParamsError):
        model_params.Params.load(tmp_path / "bad.json")
    make_params().save(tmp_path / "p.json")
    data = json.loads((tmp_path / "p.json").read_text())
    del data["h2_lsb"]
    (tmp_path / "short.json").write_text(json.dumps(data))
    with pytest.raises(model_params.ParamsError):
        model_params.Params.load(tmp_path / "short.json")
    data = json.loads((tmp_path / "p.json").read_text())
    data["position_map"][2] = [5, 0]
    (tmp_path / "sign.json").write_text(json.dumps(data))
    with pytest.raises(model_params.ParamsError):
        model_params.Params.load(tmp_path / "sign.json")
    data = json.loads((tmp_path / "p.json").read_text())
    del data["history_shift"]
    (tmp_path / "no_shift.json").write_text(json.dumps(data))
    with pytest.raises(model_params.ParamsError, match="history_shift"):
        model_params.Params.load(tmp_path / "no_shift.json")
    for garbled in ({"e_x": [0.01, 0.0]}, {"e_x": [0.01, 0.0], "o_x": ["2 mV", 0.0]},
                    {"e_x": [0.01, 0.0], "o_x": [float("nan"), 0.0]}, {"e_x": [0.01, 0.0], "o_x": 0.01},
                    {"e_x": [0.01, 0.0], "o_x": [0.01]}, {"e_x": [0.01, 0.0], "o_x": [0.01, 0.0], "e_a": [0.0, 0.0]},
                    [0.01, 0.01]):
        data["history_shift"] = garbled
        (tmp_path / "bad_shift.json").write_text(json.dumps(data))
        with pytest.raises(model_params.ParamsError, match="history_shift"):
            model_params.Params.load(tmp_path / "bad_shift.json")
    data = json.loads((tmp_path / "p.json").read_text())
    data["transfer"]["odd"]["7"] = data["transfer"]["odd"]["7"][:2]
    (tmp_path / "short_table.json").write_text(json.dumps(data))
    with pytest.raises(model_params.ParamsError):
        model_params.Params.load(tmp_path / "short_table.json")


def test_summer_samples_of_a_flat_front_end():
    # 100 ohm source into 100 ohm: each bit is 0.4 V at mid-bit and nothing one UI away
    params = make_params()
    frequencies = model_pulse.channel_grid()
    port = (frequencies, np.ones(frequencies.size, dtype=complex), np.full(frequencies.size, 100.0 + 0j))
    bits = prbs.prbs7(40)
    indices = np.arange(10, 40)
    launch = 2e-9
    instants = launch + indices * params.ui + 360e-12
    samples = eye.summer_samples(params, port, ZERO_CODES, bits, launch, instants, indices)
    d = 2 * np.array(bits) - 1
    assert np.allclose(samples, 0.4 * d[indices], atol=0.01)
    codes = dict(ZERO_CODES, h2_code=10)
    samples = eye.summer_samples(params, port, codes, bits, launch, instants, indices)
    assert np.allclose(samples, 0.4 * d[indices] - 0.024 * d[indices - 2], atol=0.01)
    with pytest.raises(Exception):
        eye.summer_samples(params, port, ZERO_CODES, bits, launch, instants, indices - 8)


def test_search_ratio_of_the_signed_rule():
    # 5 scores 43 mV and 3 scores 28 mV, whatever h2 is
    h = cursor_array({**SIDE_LOBE, 2: 0.05})
    winner, ratio = model_bench.search_ratio(h, FIRST)
    assert winner == 5 and ratio == pytest.approx(0.028 / 0.043)
    flipped = cursor_array({k: -v for k, v in SIDE_LOBE.items()})
    winner, ratio = model_bench.search_ratio(flipped, FIRST, polarity=1)
    assert winner == 5 and ratio == pytest.approx(0.028 / 0.043)
    assert model_bench.search_ratio(cursor_array({0: 0.3}), FIRST) == (None, 1.0)


def test_params_only_writes_the_swept_parameter_set(tmp_path, monkeypatch, capsys):
    # codes 0 to 3 keep the tail under the 5 mV budget; the eyes rise with the code, so 3 wins
    tails = {code: 0.0015 * code for code in range(8)}
    ports = fake_ports(monkeypatch, tails)
    plain_pair = model_bench.cursor_pair

    def cursor_pair(params, code, port, phase=None):
        if port == "nominal":
            h = cursor_array({0: 0.1 + 0.02 * code, 1: 0.02})
            return 0.0, [h, h]
        return plain_pair(params, code, port, phase)

    monkeypatch.setattr(model_bench, "cursor_pair", cursor_pair)
    monkeypatch.setattr(model_bench, "channel_ports", lambda folder, placements=None, known=None: ports)
    monkeypatch.setattr(model_pulse, "channel_text", lambda *arguments: "")
    monkeypatch.setattr(model_pulse, "channel_port", lambda *arguments: "nominal")
    monkeypatch.setattr(blocks, "measure_corner",
                        lambda setup, corner, temp: make_params(bring_up_code=None, clock_lead=25e-12))
    out = tmp_path / "model_tt.json"
    assert model_bench.main(["--header", "h", "--netlist", "n", "--dir", str(tmp_path / "run"),
                             "--params-only", str(out)]) == 0
    params = model_params.Params.load(out)
    assert params.bring_up_code == 3 and "model-params" in params.generator
    assert params.clock_lead == pytest.approx(25e-12)
    printed = capsys.readouterr().out
    assert "ctle_code = 3\n" in printed and "tail_3ui_mv = 4.50\n" in printed and "tail_budget_mv = 5.00\n" in printed


@pytest.mark.parametrize("ambiguous, off, placed", [(False, False, 5), (True, False, 0), (False, True, 0)])
def test_print_search_figures(monkeypatch, capsys, ambiguous, off, placed):
    state = {"ambiguous": ambiguous, "off": off, "position": 5, "search_best": 2968.0, "search_second": 2234.0}
    monkeypatch.setattr(lms, "train", lambda *arguments, **keywords: state)
    h = cursor_array({**SIDE_LOBE, 0: 0.3})
    model_bench.print_search("echo5", h, FIRST, make_params(), 6, (h, h))
    out = capsys.readouterr().out
    assert "echo5_search_winner = 5\n" in out and f"echo5_search_ratio = {0.028 / 0.043:.3f}\n" in out
    assert f"echo5_lms_placed = {placed}\n" in out
    assert "echo5_lms_best = 2968\n" in out and "echo5_lms_second = 2234\n" in out


def test_bench_fails_without_the_training_runner(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    with pytest.raises(model_bench.BenchError):
        model_bench.load_train()


def test_committed_parameter_set_loads():
    params = model_params.Params.load(Path(__file__).resolve().parent / "cases" / "model_tt.json")
    assert params.corner == "tt" and params.bring_up_code in range(8)
    assert "model-params" in params.generator
    assert params.position_map == [[3 + k, 1] for k in range(6)]
