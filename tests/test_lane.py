import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "lane"))

import lane_bench  # noqa: E402
from lane_bench import CLOCK, UI  # noqa: E402
import deck  # noqa: E402
from measure import MeasureError  # noqa: E402
import prbs  # noqa: E402

NOT_CODES = {"inp", "inn", "vdd", "vss", "iref", "rst_n", "ck0", "ck90", "ck180", "ck270", "clk400", "clk100",
             *(f"rx_data{k}" for k in range(4)), *(f"rx_err{k}" for k in range(4))}


# CODES
def codes(**changes):
    values = {"ctle_code": 6, "h2_code": -6, "hs_code": 13, "hs_pos": 2, "thr_e_a": 5, "thr_e_b": -1,
              "thr_e_x": 255, "thr_o_a": -256, "thr_o_b": 0, "thr_o_x": 100, "cal_en": 0, "cal_force": 0}
    values.update(changes)
    return values


EXPECTED_BITS = {
    "ctle": [0, 1, 1], "h2": [1, 0, 1, 1, 0, 0], "hs": [0, 1, 0, 1, 1, 0], "hs_pos": [0, 1, 0],
    "thr_e_a": [1, 0, 1, 0, 0, 0, 0, 0, 0], "thr_e_b": [1] * 9, "thr_e_x": [1] * 8 + [0],
    "thr_o_a": [0] * 8 + [1], "thr_o_b": [0] * 9, "thr_o_x": [0, 0, 1, 0, 0, 1, 1, 0, 0],
}


def pin_bits(bits):
    grouped = {"ctle": [bits[f"ctle_c{k}"] for k in range(3)],
               "hs_pos": [bits[f"hs_pos{k}"] for k in range(3)]}
    for name in ("h2", "hs"):
        grouped[name] = [bits[f"{name}_{field}"] for field in ("s", "m0", "m1", "m2", "m3", "m4")]
    for name in lane_bench.THRESHOLDS:
        grouped[name] = [bits[f"{name}{k}"] for k in range(9)]
    return grouped


def test_lane_codes_known_bits():
    bits = lane_bench.lane_codes(codes())
    assert pin_bits(bits) == EXPECTED_BITS
    assert (bits["cal_en"], bits["cal_fa"], bits["cal_fb"]) == (0, 0, 0)


@pytest.mark.parametrize("change", [
    {"thr_e_x": 100, "thr_o_x": 255},                         # even and odd swapped
    {"thr_e_a": -256, "thr_o_a": 5},
    {"h2_code": 6}, {"hs_code": -13}, {"thr_e_a": -5},        # signs
    {"hs_pos": 1}, {"hs_pos": 3}, {"ctle_code": 3}])          # off by one, bit order
def test_lane_codes_catch_wrong_codes(change):
    assert pin_bits(lane_bench.lane_codes(codes(**change))) != EXPECTED_BITS


@pytest.mark.parametrize("force,expected", [(0, (1, 0, 0)), (1, (1, 1, 0)), (2, (1, 0, 1))])
def test_lane_codes_calibration_pins(force, expected):
    bits = lane_bench.lane_codes(codes(cal_en=1, cal_force=force))
    assert (bits["cal_en"], bits["cal_fa"], bits["cal_fb"]) == expected


@pytest.mark.parametrize("change", [{"hs_pos": 6}, {"hs_pos": -1}, {"h2_code": 32}, {"hs_code": -32},
                                    {"thr_o_b": 256}, {"ctle_code": 8}, {"cal_force": 4}])
def test_lane_codes_reject_out_of_range(change):
    with pytest.raises(MeasureError):
        lane_bench.lane_codes(codes(**change))


def test_lane_codes_need_every_code():
    values = codes()
    del values["thr_o_x"]
    with pytest.raises(KeyError):
        lane_bench.lane_codes(values)


def test_lane_codes_cover_every_code_port():
    assert set(lane_bench.lane_codes(codes())) == set(lane_bench.lane_ports()) - NOT_CODES


# REGISTERS AGAINST PINS
def registers(level_even=144, level_odd=151, trims=(3, -2, 1, 0, 4, -5), h2=-8, hs=18, hs_pos=2):
    """A register dump as the training returns it: 16-bit words, signed fields sign-extended."""
    dump = [0] * 0x20
    dump[0x1E] = 976
    dump[0x1F] = 28
    magnitude = {"h2": h2, "hs": hs}
    for name, address in (("h2", 0x03), ("hs", 0x04)):
        dump[address] = (0x20 if magnitude[name] < 0 else 0) | abs(magnitude[name])
    dump[0x05] = hs_pos
    for address, value in zip(range(0x06, 0x0E), (level_even, level_odd, *trims)):
        dump[address] = value & 0xFFFF
    return dump


def trained(**changes):
    # h1 = (144 - 151) x 28 / 32 = -6.125, which (-196 + 16) >> 5 rounds to -6
    values = {"ctle_code": 7, "h2_code": -8, "hs_code": 18, "hs_pos": 2, "thr_e_a": -3, "thr_e_b": 4,
              "thr_e_x": 145, "thr_o_a": -6, "thr_o_b": 10, "thr_o_x": 146, "cal_en": 0, "cal_force": 0}
    values.update(changes)
    return values


def test_driven_thresholds_known_answer():
    fields = lane_bench.register_fields(registers())
    assert fields["level_odd"] == 151 and fields["trim_o_x"] == -5 and fields["h2"] == -8
    assert lane_bench.driven_thresholds(fields, True) == {name: trained()[name] for name in lane_bench.THRESHOLDS}
    alone = lane_bench.driven_thresholds(fields, False)
    assert (alone["thr_e_a"], alone["thr_e_b"], alone["thr_o_a"], alone["thr_o_b"]) == (3, -2, 0, 4)


@pytest.mark.parametrize("level_even,level_odd,scale,h1", [
    (100, 160, 28, -52),      # -30 error codes x 1.75 = -52.5
    (160, 100, 28, 53),       # +52.5 rounds up
    (100, 160, 16, -30),      # a scale of one leaves half the difference
    (100, 160, 32, -60),
    (-256, 255, 63, -512),    # clamped, the sums saturate anyway
    (255, -256, 63, 511),
])
def test_scaled_h1_known_answer(level_even, level_odd, scale, h1):
    assert lane_bench.scaled_h1(level_even, level_odd, scale) == h1


def test_driven_thresholds_carry_h1_at_data_slicer_size():
    fields = lane_bench.register_fields(registers(level_even=100, level_odd=160, trims=(0, 0, 0, 2, -2, 0)))
    codes = lane_bench.driven_thresholds(fields, True)
    assert (codes["thr_e_a"], codes["thr_e_b"], codes["thr_o_a"], codes["thr_o_b"]) == (-52, 52, -50, 50)
    codes = lane_bench.driven_thresholds(dict(fields, h1_scale=16), True)
    assert (codes["thr_e_a"], codes["thr_e_b"]) == (-30, 30)


@pytest.mark.parametrize("scale", [-1, 64, 1.5])
def test_driven_thresholds_refuse_a_scale_out_of_range(scale):
    fields = dict(lane_bench.register_fields(registers()), h1_scale=scale)
    with pytest.raises(MeasureError, match="H1_SCALE"):
        lane_bench.driven_thresholds(fields, True)


def test_driven_thresholds_saturate():
    fields = lane_bench.register_fields(registers(level_even=250, level_odd=-240, trims=(0, 0, 9, 0, 0, -20)))
    codes = lane_bench.driven_thresholds(fields, True)
    assert (codes["thr_e_x"], codes["thr_o_x"], codes["thr_e_a"], codes["thr_e_b"]) == (255, -256, 255, -256)


def test_check_trained_codes():
    assert lane_bench.check_trained_codes(trained(), registers()) is True
    assert lane_bench.check_trained_codes(trained(thr_e_a=3, thr_e_b=-2, thr_o_a=0, thr_o_b=4), registers()) is False


@pytest.mark.parametrize("change", [{"thr_e_x": 146, "thr_o_x": 145}, {"thr_e_a": 7}, {"hs_pos": 3},
                                    {"thr_e_a": -1, "thr_e_b": 2, "thr_o_a": -4, "thr_o_b": 8},   # h1 unscaled
                                    {"h2_code": 8}, {"hs_code": -18}])
def test_check_trained_codes_catch_wrong_pins(change):
    with pytest.raises(MeasureError):
        lane_bench.check_trained_codes(trained(**change), registers())


def test_check_trained_codes_need_the_registers():
    with pytest.raises(MeasureError, match="register dump"):
        lane_bench.check_trained_codes(trained(), registers()[:8])


# LEVELS AND MODEL EYE ERROR
class Params:
    threshold_lsb = {"e_x": 0.002, "o_x": 0.001}
    offsets = {"e_x": 0.004, "o_x": -0.003}
    history_shift = {"e_x": [0.0, 0.0], "o_x": [0.0, 0.0]}


def test_lane_levels_known_answer():
    levels = lane_bench.lane_levels(Params(), trained(thr_e_x=150, thr_o_x=-100))
    assert levels["level_even_v"] == pytest.approx(0.304)
    assert levels["level_odd_v"] == pytest.approx(-0.103)
    assert levels["h1"] == pytest.approx(0.2035)


@pytest.mark.parametrize("even, odd", [([0.012, 0.0], [0.005, 0.0]), ([-0.012, 0.0], [0.005, 0.0]),
                                       ([-0.003, 0.0001], [0.0, 0.0])])
def test_lane_levels_take_the_shift_after_a_one_for_the_even_half(even, odd):
    # the even error slicer judges ones after a one, so its level is its trip after a 1 at its
    # code (-3 mV + 150 x 0.1 mV = 12 mV); the odd one judges ones after a zero, on the line alone
    params = Params()
    params.history_shift = {"e_x": even, "o_x": odd}
    shift = even[0] + 150 * even[1]
    levels = lane_bench.lane_levels(params, trained(thr_e_x=150, thr_o_x=-100))
    assert levels["level_even_v"] == pytest.approx(0.304 + shift)
    assert levels["level_odd_v"] == pytest.approx(-0.103)
    assert levels["h1"] == pytest.approx(0.2035 + shift / 2)


def test_eye_error_pct_known_answer():
    assert lane_bench.eye_error_pct(120.0, 100.0) == pytest.approx(20.0)
    assert lane_bench.eye_error_pct(100.0, 120.0) == pytest.approx(-16.6667, abs=1e-3)
    assert lane_bench.eye_error_pct(50.0, 100.0) == pytest.approx(-50.0)


@pytest.mark.parametrize("model,transistor", [(None, 100.0), (100.0, None), (float("nan"), 100.0),
                                              (100.0, 0.0), (100.0, -20.0)])
def test_eye_error_pct_rejects_missing_or_closed(model, transistor):
    with pytest.raises(MeasureError):
        lane_bench.eye_error_pct(model, transistor)


# POWER-UP
def power_up_wave():
    steps = np.arange(4.0)
    return {"time": 1e-9 * steps, "xlane.vbn": 0.935 + 1e-4 * steps, "inp": np.full(4, 1.157),
            "inn": np.full(4, 1.156), "xchannel.xp.x1.y0": 1.1 - 2e-3 * steps, "xlane.xm1#dbody": np.zeros(4),
            "vdd#branch": np.full(4, -0.012), "code_high": np.full(4, 1.8), "ck90": np.zeros(4), "vdd": np.full(4, 1.8)}


def test_settled_nodes_known_answer():
    settled = lane_bench.settled_nodes(power_up_wave())
    assert settled == pytest.approx({"xlane.vbn": 0.9353, "inp": 1.157, "inn": 1.156, "xchannel.xp.x1.y0": 1.094,
                                     "ck90": 0.0})


def test_settled_nodes_need_the_bias_and_pads():
    wave = power_up_wave()
    del wave["inn"]
    with pytest.raises(MeasureError, match="inn"):
        lane_bench.settled_nodes(wave)


def test_node_sets():
    text = lane_bench.node_sets({"xlane.vbn": 0.93481234567, "inp": 1.157})
    assert text.splitlines() == [".nodeset v(inp)=1.157", ".nodeset v(xlane.vbn)=0.934812346"]


def lane_point(bias=0.935, even=1.52, odd=1.52, supply=12e-3, pads=1.157):
    wave = {"v(xlane.vbn)": [bias], "v(xlane.xeven.sump)": [even + 0.1], "v(xlane.xeven.sumn)": [even - 0.1],
            "v(xlane.xodd.sump)": [odd - 0.1], "v(xlane.xodd.sumn)": [odd + 0.1], "i(vdd)": [-supply],
            "v(inp)": [pads + 0.01], "v(inn)": [pads - 0.01]}
    return {name: np.array(values) for name, values in wave.items()}


def test_check_lane_point():
    lane_bench.check_lane_point(lane_point())
    with pytest.raises(MeasureError, match="vbn"):
        lane_bench.check_lane_point(lane_point(bias=0.009))
    with pytest.raises(MeasureError, match="summer common mode 1"):
        lane_bench.check_lane_point(lane_point(odd=0.16))
    with pytest.raises(MeasureError, match="supply mA"):
        lane_bench.check_lane_point(lane_point(supply=0.36))
    with pytest.raises(MeasureError, match="supply mA"):
        lane_bench.check_lane_point(lane_point(supply=-12e-3))
    with pytest.raises(MeasureError, match="pad common mode"):
        lane_bench.check_lane_point(lane_point(pads=0.09))


def pwl_points(text, name):
    line = next(line for line in text.replace("\n+", " ").splitlines() if line.split()[:1] == [name])
    numbers = np.array(line[line.index("pwl(") + 4:line.index(")")].split(), dtype=float)
    return numbers[0::2], numbers[1::2]


def test_lane_instance_power_up():
    text = lane_bench.lane_instance(Bench(), codes(), None, [0], 1.157)
    for name, final in (("vdd", 1.8), ("vref", 1.8), ("iiref", lane_bench.IREF), ("v_codes", 1.8)):
        times, values = pwl_points(text, name)
        assert list(values) == pytest.approx([0, final]) and times[-1] == pytest.approx(lane_bench.SUPPLY_RAMP)
    couplings = [line for line in text.splitlines() if line.startswith("Cdrv")]
    assert [line.split()[-1] for line in couplings] == ["ic=-1.157", "ic=-1.157"]
    assert "r_thr_e_x8 0 thr_e_x8" in text and "r_ctle_c1 code_high ctle_c1" in text and "r_ctle_c0 0 ctle_c0" in text
    assert "pulse(" not in text and "v_rst rst_n_src 0 0" in text


def test_lane_instance_run():
    text = lane_bench.lane_instance(Bench(), codes(), 4.5e-9, prbs.prbs7(20))
    assert "vdd vdd 0 1.8" in text.splitlines() and "ic=" not in text and "code_high" not in text
    assert text.count("pulse(") == 4 and "v_rst rst_n_src 0 pwl(" in text


def pulse_breakpoints(text, name):
    """Rise start, rise end, fall start and fall end of a pulse source's first period."""
    line = next(line for line in text.splitlines() if line.split()[:1] == [name])
    _, _, delay, rise, fall, width, _ = line[line.index("pulse(") + 6:line.index(")")].split()
    delay, rise, fall, width = map(float, (delay, rise, fall, width))
    return np.array([delay, delay + rise, delay + rise + width, delay + rise + width + fall])


def test_lane_clock_phases_share_breakpoints():
    text = lane_bench.lane_instance(Bench(), codes(), 4.5e-9, prbs.prbs7(20))
    for phase, complement in (("v_ck0", "v_ck180"), ("v_ck90", "v_ck270")):
        falls = pulse_breakpoints(text, phase)[2:]
        rises = pulse_breakpoints(text, complement)[:2]
        assert np.abs(falls - rises).max() < 1e-20
    quarter = pulse_breakpoints(text, "v_ck90") - pulse_breakpoints(text, "v_ck0")
    assert quarter == pytest.approx(CLOCK / 4, abs=1e-18)


@pytest.mark.parametrize("clock_rise", [4.5e-9, 7.1157e-9, 11.3e-9])
def test_lane_clocks_run_through_the_reset(clock_rise):
    text = lane_bench.lane_instance(Bench(), codes(), clock_rise, prbs.prbs7(20))
    edge = lane_bench.EDGE + 1.3e-15
    rises = {net: pulse_breakpoints(text, f"v_{net}")[0] + edge / 2 for net in ("ck0", "ck90")}
    release = lane_bench.reset_release(clock_rise)
    assert release - rises["ck90"] == pytest.approx((lane_bench.RESET_CYCLES + 0.5) * CLOCK, abs=1e-15)
    assert rises["ck90"] < CLOCK + lane_bench.EDGE
    assert (rises["ck0"] - clock_rise) / CLOCK == pytest.approx(round((rises["ck0"] - clock_rise) / CLOCK), abs=1e-6)


CHANNEL_TEXT = """* two cards
.subckt channel_leg in out gnd
T1 in gnd n1 gnd z0=50 td=218.175p rel=10
X1 n1 n2 gnd channel_loss len=3
t2 n2 gnd out gnd z0=42 td=40p rel=10
.ends channel_leg
"""


def test_dc_channel_known_answer():
    lines = lane_bench.dc_channel(CHANNEL_TEXT).splitlines()
    assert lines == ["* two cards", ".subckt channel_leg in out gnd", "RT1 in n1 1e-3",
                     "X1 n1 n2 gnd channel_loss len=3", "Rt2 n2 out 1e-3", ".ends channel_leg"]


def test_dc_channel_of_the_committed_channel():
    text = lane_bench.CHANNEL.read_text()
    twin = lane_bench.dc_channel(text)
    lines = [line.split() for line in text.splitlines()]
    assert twin.count(" 1e-3\n") == sum(1 for words in lines if words and words[0][0] == "T") > 0
    assert not [line for line in twin.splitlines() if line[:1] in "Tt" and line.strip()]


def test_power_up_runs_on_the_dc_channel(monkeypatch, tmp_path):
    decks = {}

    def fake_ngspice(folder, name, text):
        decks[name] = text
        if name == "pads":
            return "(v(inp)+v(inn))/2 = 1.157\n"
        raise lane_bench.SimulationError("stop after the deck")

    setup = deck.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8,
                       ["rx_half.spice", "rx_lane.spice", str(lane_bench.CHANNEL)])
    monkeypatch.setattr(lane_bench, "run_ngspice", fake_ngspice)
    with pytest.raises(lane_bench.SimulationError):
        lane_bench.power_up(setup, codes())
    includes = [line.split()[1] for line in decks["power_up"].splitlines() if line.startswith(".include")]
    assert includes[2:] == ["rx_half.spice", "rx_lane.spice", str(tmp_path / "channel_dc.spice")]
    assert (tmp_path / "channel_dc.spice").read_text() == lane_bench.dc_channel(lane_bench.CHANNEL.read_text())
    assert " uic\n" in decks["power_up"]


@pytest.mark.parametrize("text", [CHANNEL_TEXT.replace("n1 gnd z0=50", "n1 ref z0=50"), "T1 in gnd n1\n",
                                  "* no lines\nR1 a b 50\n"])
def test_dc_channel_rejects_what_it_cannot_replace(text):
    with pytest.raises(MeasureError):
        lane_bench.dc_channel(text)


# RESET
@pytest.mark.parametrize("clock_rise,release", [(0.2e-9, 0.5125e-9 + 5.625e-9), (-1.0e-9, 0.5625e-9 + 5.625e-9)])
def test_reset_release_known_answer(clock_rise, release):
    assert lane_bench.reset_release(clock_rise) == pytest.approx(release, abs=1e-15)


def test_reset_release_sits_between_ck90_rises():
    for clock_rise in np.linspace(-3e-9, 3e-9, 37):
        release = lane_bench.reset_release(clock_rise)
        assert (release - clock_rise - CLOCK / 4) % CLOCK == pytest.approx(CLOCK / 2, abs=1e-15)
        assert lane_bench.RESET_CYCLES * CLOCK < release < (lane_bench.RESET_CYCLES + 2) * CLOCK


class Bench:
    vdd = 1.8


def square(time, first_rise, period):
    return np.where(((time - first_rise) % period < period / 2) & (time >= first_rise), 1.8, 0.0)


def test_reset_figures_known_answer():
    time = np.arange(0, 20e-9, 5e-12)
    release = 6.0e-9
    wave = {"time": time, "v(ck90)": square(time, 0.3e-9, CLOCK), "v(clk400)": square(time, 0.3e-9 + 7 * CLOCK, 2 * CLOCK)}
    figures = lane_bench.reset_figures(Bench(), wave, release)
    # ck90 rises at 6.55, 7.8 and 9.05 ns before clk400's first rise at 9.05 ns
    assert figures == {"reset_clk400_edges": 0, "reset_release_cycles": 2}
    wave["v(clk400)"] = square(time, 0.3e-9, 2 * CLOCK)
    assert lane_bench.reset_figures(Bench(), wave, release)["reset_clk400_edges"] == 3


def test_reset_faults():
    assert lane_bench.reset_faults({"reset_clk400_edges": 0, "reset_release_cycles": 3}) == []
    assert len(lane_bench.reset_faults({"reset_clk400_edges": 0, "reset_release_cycles": 2})) == 1
    assert len(lane_bench.reset_faults({"reset_clk400_edges": 0, "reset_release_cycles": 4})) == 1
    assert len(lane_bench.reset_faults({"reset_clk400_edges": 1, "reset_release_cycles": 3})) == 1


def test_reset_figures_need_a_clk400_edge():
    time = np.arange(0, 20e-9, 5e-12)
    wave = {"time": time, "v(ck90)": square(time, 0.3e-9, CLOCK), "v(clk400)": np.zeros_like(time)}
    with pytest.raises(MeasureError):
        lane_bench.reset_figures(Bench(), wave, 6e-9)


# LANE FIGURES
H0, H1 = 0.300, 0.020
EVEN_SAMPLE = 5e-9
DELAY = 100e-12  # clock pin to effective sampling instant
LEAD = 60e-12  # slicer clock edge before the effective sampling instant


def slicer_clock(time, first_rise):
    """A clock of period CLOCK whose rise crosses 0.9 V exactly at first_rise + k CLOCK, on a 20 ps ramp."""
    phase = (time - first_rise + CLOCK / 4) % CLOCK - CLOCK / 4
    return np.where(phase < CLOCK / 2, 1.8 * np.clip(0.5 + phase / 20e-12, 0, 1), 0.0)


def lane_wave(base=12, flip=None, odd_first=False, lead=LEAD):
    """Waves of a lane that received the PRBS7 without error, with capture words of bits base + 4j.

    The summer outputs hold each bit's value for the UI around its effective sampling instant, and
    the slicer clocks rise lead before it.
    """
    count = lane_bench.SETTLE_BITS + lane_bench.COMPARED_BITS + lane_bench.TAIL_BITS
    sequence = prbs.prbs7(count)
    time = np.arange(0, EVEN_SAMPLE + (count + 4) * UI, 5e-12)
    index = np.clip(np.floor((time - EVEN_SAMPLE + UI / 2) / UI).astype(int), 0, count - 1)
    bits = np.array(sequence)
    symbols = 2 * bits - 1
    previous = np.concatenate(([-1], symbols[:-1]))
    per_bit = H0 * symbols + H1 * previous
    value = per_bit[index]
    even = np.where(index % 2 == 0, value, -value)
    wave = {"time": time, "v(xlane.xeven.sump)": 1.3 + even / 2, "v(xlane.xeven.sumn)": 1.3 - even / 2,
            "v(xlane.xodd.sump)": 1.3 - even / 2, "v(xlane.xodd.sumn)": 1.3 + even / 2,
            "v(inp)": np.full_like(time, 1.101), "v(inn)": np.full_like(time, 1.099),
            "v(iref)": np.full_like(time, 1.0), "i(vdd)": np.full_like(time, -0.010),
            "v(xlane.k0)": slicer_clock(time, EVEN_SAMPLE - lead),
            "v(xlane.k180)": slicer_clock(time, EVEN_SAMPLE + UI - lead)}

    # capture words change on the falling edge of clk400 and are read on its rising edge
    first = EVEN_SAMPLE + (lane_bench.SETTLE_BITS + 0.5) * UI
    word = np.floor((time - first + 2 * UI) / (4 * UI)).astype(int)
    wave["v(clk400)"] = np.where((time - first) % (4 * UI) < 2 * UI, 1.8, 0.0)
    levels = (H0 + H1 + 0.02, H0 - H1 - 0.02)
    padded = np.concatenate((bits, np.zeros(64, dtype=int)))
    samples = np.concatenate((per_bit, np.zeros(64)))
    for k in range(4):
        sent = np.clip(base + 4 * word + k, 0, None)
        data = padded[sent]
        if flip is not None:
            data = np.where(sent == flip, 1 - data, data)
        error = (samples[sent] > np.where(sent % 2 == 0, levels[0], levels[1])).astype(int)
        wave[f"v(rx_data{k})"] = 1.8 * data
        wave[f"v(rx_err{k})"] = 1.8 * error
    if odd_first:
        for name in ("rx_data", "rx_err"):
            wave[f"v({name}0)"], wave[f"v({name}1)"] = wave[f"v({name}1)"], wave[f"v({name}0)"]
    codes = {"h1": H1, "level_even_v": levels[0], "level_odd_v": levels[1]}
    return codes, sequence, wave


def test_lane_figures_known_answer():
    codes, sequence, wave = lane_wave()
    figures = lane_bench.lane_figures(Bench(), codes, sequence, EVEN_SAMPLE, DELAY, wave)[0]
    assert figures["prbs_errors"] == 0
    assert figures["prbs_bits"] == lane_bench.COMPARED_BITS
    assert figures["capture_shift"] == 12
    assert figures["eye_height_mv"] == pytest.approx(2 * H0 * 1e3, abs=0.5)
    assert figures["energy_pj_per_bit"] == pytest.approx((1.8 * 0.010 + 50e-6) * UI * 1e12, rel=1e-3)
    assert figures["pad_mean_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["bus_order_errors"] == 0


def test_lane_figures_levels_known_answer():
    # ones after a one read H0 + H1 and ones after a zero H0 - H1; the levels sit 20 mV outside
    codes, sequence, wave = lane_wave()
    figures = lane_bench.lane_figures(Bench(), codes, sequence, EVEN_SAMPLE, DELAY, wave)[0]
    assert figures["level_trained_even_mv"] == pytest.approx(340.0)
    assert figures["level_summer_even_mv"] == pytest.approx(320.0, abs=0.1)
    assert figures["level_diff_even_mv"] == pytest.approx(20.0, abs=0.1)
    assert figures["level_trained_odd_mv"] == pytest.approx(260.0)
    assert figures["level_summer_odd_mv"] == pytest.approx(280.0, abs=0.1)
    assert figures["level_diff_odd_mv"] == pytest.approx(-20.0, abs=0.1)


def test_lane_figures_levels_of_each_half_come_from_its_own_summer():
    codes, sequence, wave = lane_wave()
    for leg, sign in (("sump", 1), ("sumn", -1)):
        wave[f"v(xlane.xodd.{leg})"] = wave[f"v(xlane.xodd.{leg})"] + sign * 0.025
    figures = lane_bench.lane_figures(Bench(), codes, sequence, EVEN_SAMPLE, DELAY, wave)[0]
    assert figures["level_summer_even_mv"] == pytest.approx(320.0, abs=0.1)
    assert figures["level_summer_odd_mv"] == pytest.approx(330.0, abs=0.1)


def test_lane_figures_read_the_slicer_clock_edges():
    codes, sequence, wave = lane_wave()
    figures, edges = lane_bench.lane_figures(Bench(), codes, sequence, EVEN_SAMPLE, DELAY, wave)
    compared = np.arange(lane_bench.SETTLE_BITS, lane_bench.SETTLE_BITS + lane_bench.COMPARED_BITS)
    assert edges == pytest.approx(EVEN_SAMPLE + compared * UI - LEAD, abs=1e-15)
    assert figures["edge_to_sampling_ps"] == pytest.approx(LEAD * 1e12, abs=1e-3)


def test_lane_figures_take_the_summer_output_at_the_edge():
    # edges 0.6 UI before the sampling instants fall in the previous bit, which closes the eye
    codes, sequence, wave = lane_wave(lead=0.6 * UI)
    figures = lane_bench.lane_figures(Bench(), codes, sequence, EVEN_SAMPLE, DELAY + 0.6 * UI, wave)[0]
    assert figures["edge_to_sampling_ps"] == pytest.approx(0.6 * UI * 1e12, abs=1e-3)
    assert figures["eye_height_mv"] < 0


def test_lane_figures_need_a_slicer_clock_edge_for_every_bit():
    codes, sequence, wave = lane_wave()
    wave["v(xlane.k180)"] = np.where(wave["time"] < EVEN_SAMPLE + 100 * UI, wave["v(xlane.k180)"], 0.0)
    with pytest.raises(MeasureError):
        lane_bench.lane_figures(Bench(), codes, sequence, EVEN_SAMPLE, DELAY, wave)


def test_lane_figures_sign_of_h1():
    codes, sequence, wave = lane_wave()
    codes["h1"] = -H1
    figures = lane_bench.lane_figures(Bench(), codes, sequence, EVEN_SAMPLE, DELAY, wave)[0]
    assert figures["eye_height_mv"] == pytest.approx((2 * H0 - 4 * H1) * 1e3, abs=0.5)


def test_lane_figures_count_a_wrong_bit():
    codes, sequence, wave = lane_wave(flip=40)
    figures = lane_bench.lane_figures(Bench(), codes, sequence, EVEN_SAMPLE, DELAY, wave)[0]
    assert (figures["prbs_errors"], figures["capture_shift"]) == (1, 12)


def test_lane_figures_swapped_levels_fail_bus_order():
    codes, sequence, wave = lane_wave()
    codes["level_even_v"], codes["level_odd_v"] = codes["level_odd_v"], codes["level_even_v"]
    assert lane_bench.lane_figures(Bench(), codes, sequence, EVEN_SAMPLE, DELAY, wave)[0]["bus_order_errors"] > 20


def test_lane_figures_odd_bit_zero_fails_bus_order():
    codes, sequence, wave = lane_wave(base=13)
    figures = lane_bench.lane_figures(Bench(), codes, sequence, EVEN_SAMPLE, DELAY, wave)[0]
    assert figures["prbs_errors"] == 0 and figures["capture_shift"] == 13
    assert figures["bus_order_errors"] > 100


def test_lane_figures_swapped_bus_bits_are_errors():
    codes, sequence, wave = lane_wave(odd_first=True)
    figures = lane_bench.lane_figures(Bench(), codes, sequence, EVEN_SAMPLE, DELAY, wave)[0]
    assert figures["prbs_errors"] > 20


def test_lane_figures_reject_a_missing_wave():
    codes, sequence, wave = lane_wave()
    del wave["v(rx_err2)"]
    with pytest.raises(KeyError):
        lane_bench.lane_figures(Bench(), codes, sequence, EVEN_SAMPLE, DELAY, wave)[0]


def test_lane_figures_reject_a_short_run():
    codes, sequence, wave = lane_wave()
    keep = wave["time"] < EVEN_SAMPLE + 100 * UI
    with pytest.raises(MeasureError):
        lane_bench.lane_figures(Bench(), codes, sequence, EVEN_SAMPLE, DELAY, {name: values[keep] for name, values in wave.items()})


# TRAINING END STATES
def test_train_lane_keeps_a_training_that_timed_out(monkeypatch, tmp_path):
    from dv import train as dv_train

    ended = {"state": "SEARCH", "cause": 0, "codes": trained(), "registers": registers(), "ui": 300_000}

    def timed_out(*args, **kwargs):
        raise dv_train.TrainingTimeout("still in SEARCH", ended)

    monkeypatch.setattr(dv_train, "train", timed_out)
    assert lane_bench.train_lane(tmp_path / "params.json", 7, 5, tmp_path) is ended


def test_train_lane_passes_its_settings(monkeypatch, tmp_path):
    from dv import train as dv_train

    calls = []
    monkeypatch.setattr(dv_train, "train", lambda *args, **kwargs: calls.append((args, kwargs)) or {"state": "FAIL"})
    assert lane_bench.train_lane(tmp_path / "params.json", 6, 5, tmp_path)["state"] == "FAIL"
    (args, kwargs), = calls
    assert args == (str(tmp_path / "params.json"), 5)
    assert kwargs == {"pattern": "prbs31", "uis": 300_000, "seed": 1, "out_dir": str(tmp_path), "ctle_code": 6}


def test_train_lane_stops_on_a_simulator_failure(monkeypatch, tmp_path):
    from dv import sim
    from dv import train as dv_train

    def broken(*args, **kwargs):
        raise sim.SimulationError("Icarus build failed")

    monkeypatch.setattr(dv_train, "train", broken)
    with pytest.raises(lane_bench.SimulationError, match="training"):
        lane_bench.train_lane(tmp_path / "params.json", 7, 5, tmp_path)


HISTORY = [[0, "RESET", 0], [64, "LOAD", 0], [592, "CAL", 0], [5232, "ADAPT", 0], [44032, "SEARCH", 0],
           [52624, "TRACK", 0], [85280, "LOCKED", 0]]


def ended(status, history=HISTORY):
    dump = registers()
    dump[0x01] = status
    return {"registers": dump, "history": history}


def test_sliding_tap_placed_or_off():
    assert lane_bench.sliding_tap_on(ended(0x0006)) is True
    assert lane_bench.sliding_tap_on(ended(0x0406)) is False
    assert lane_bench.sliding_tap_on(ended(0x0206)) is True        # checker lock, bit 9, is not bit 10
    # an ambiguous search never reaches TRACK, so nothing was placed
    assert lane_bench.sliding_tap_on(ended(0x0037, HISTORY[:5] + [[52624, "FAIL", 3]])) is False


@pytest.mark.parametrize("result", [ended(None), ended(1 << 16), {"history": HISTORY}, {"registers": registers()},
                                    ended(0x0006, history=[[0]])])
def test_sliding_tap_of_a_garbled_result_fails(result):
    with pytest.raises(MeasureError):
        lane_bench.sliding_tap_on(result)


# WHOLE IP ENERGY
def logic_record(path, slow=(7.8, 21.4), fast=(11.3, 31.0), digest="d" * 64):
    values = {"setup_slack_ns": 0.06, "hold_slack_ns": 0.1, "route_violations": 0, "derate_pct": 5,
              "power_slow_mw": 31.9, "power_fast_mw": 46.1}
    for corner, (mission, train) in (("slow", slow), ("fast", fast)):
        values[f"power_mission_{corner}_mw"] = mission
        values[f"power_train_{corner}_mw"] = train
    lane_bench.flow_bench.write_record(path, values, digest)
    return path


def test_whole_ip_energy_known_answer(tmp_path):
    record = logic_record(tmp_path / "result.txt")
    fast = lane_bench.whole_ip_energy(22.61, "ff", record, "d" * 64)
    slow = lane_bench.whole_ip_energy(17.42, "ss", record, "d" * 64)
    # 11.3 mW over 1.6 Gb/s is 7.0625 pJ/bit, 7.8 mW is 4.875 pJ/bit
    assert fast["ip_energy_mission_pj_per_bit"] == pytest.approx(29.6725, abs=1e-6)
    assert fast["ip_energy_train_pj_per_bit"] == pytest.approx(22.61 + 31.0 / 1.6, abs=1e-6)
    assert slow["ip_energy_mission_pj_per_bit"] == pytest.approx(22.295, abs=1e-6)


def test_whole_ip_energy_pairs_ss_with_slow_and_ff_with_fast(tmp_path):
    record = logic_record(tmp_path / "result.txt", slow=(2.0, 2.0), fast=(20.0, 20.0))
    assert lane_bench.whole_ip_energy(10.0, "ss", record, "d" * 64)["ip_energy_mission_pj_per_bit"] == \
        pytest.approx(11.25)
    assert lane_bench.whole_ip_energy(10.0, "ff", record, "d" * 64)["ip_energy_mission_pj_per_bit"] == \
        pytest.approx(22.5)
    assert lane_bench.whole_ip_energy(10.0, "tt", record, "d" * 64) == {}


def test_whole_ip_energy_needs_a_current_record(tmp_path):
    record = logic_record(tmp_path / "result.txt")
    with pytest.raises(MeasureError):
        lane_bench.whole_ip_energy(20.0, "ff", record, "e" * 64)
    with pytest.raises(MeasureError):
        lane_bench.whole_ip_energy(20.0, "ff", tmp_path / "missing.txt", "d" * 64)
    text = record.read_text().replace("power_mission_fast_mw = 11.3", "power_mission_fast_mw = lots")
    record.write_text(text)
    with pytest.raises((MeasureError, ValueError)):
        lane_bench.whole_ip_energy(20.0, "ff", record, "d" * 64)
