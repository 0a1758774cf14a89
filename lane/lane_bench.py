#!/usr/bin/env python3
import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "lane"), str(ROOT / "channel")]

import fit  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
import driver  # noqa: E402
import prbs  # noqa: E402

UI = 625e-12
CLOCK = 2 * UI
EDGE = 50e-12
# The compared window holds as many ones as zeros of the PRBS7, so that the mean pad differential
# measures only the offset left on the coupling capacitors.
SETTLE_BITS = 16
COMPARED_BITS = 162
TAIL_BITS = 26
LEAD_IN = 4e-9
CODE_OHMS = 1000
CLOCK_OHMS = 50
IREF = 50e-6
STEP = 10e-12  # maximum time step of the lane runs; edges get finer steps from the error control


# NGSPICE
class SimulationError(RuntimeError):
    pass


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if "error" in line.lower() and "warning" not in line.lower()]
    if result.returncode != 0 or failed:
        raise SimulationError(f"ngspice failed on {name}: {(failed or ['exit %d' % result.returncode])[0]}")
    return result.stdout


def deck_head(setup, title, *extra):
    includes = [setup.header, setup.netlist, *extra]
    return "\n".join([f"* {title}", *(f".include {path}" for path in includes), ".options bypass=1", ""])


def control(analysis, vectors, out):
    return "\n".join([
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "option numdgt=9", analysis, f"wrdata {out} {' '.join(vectors)}", ".endc", ".end", ""])


# SOURCES
def code_source(net, bit, vdd):
    return f"v_{net} {net}_src 0 {vdd if bit else 0}\nr_{net} {net}_src {net} {CODE_OHMS}"


def clock_source(net, first_rise, vdd):
    # Edges and width sit a few fs off the picosecond grid, so that no breakpoint interval is
    # a whole number of maximum steps (ngspice then aborts with a time step too small).
    period = CLOCK
    edge = EDGE + 1.3e-15
    width = period / 2 - edge + 0.7e-15
    delay = first_rise - edge / 2
    while delay < 0:
        delay += period
    return (f"v_{net} {net}_src 0 pulse(0 {vdd} {delay:.9e} {edge:.9e} {edge:.9e} {width:.9e} {period:.6e})\n"
            f"r_{net} {net}_src {net} {CLOCK_OHMS}")


def lane_codes(codes):
    """Every static code port of rx_lane with its bit value."""
    bits = {"ctle_c0": 1, "ctle_c1": 1, "ctle_c2": 1, "cal_en": 0, "cal_fa": 0, "cal_fb": 0}
    for name, code in (("h2", codes["h2"]), ("hs", codes["slide"])):
        sign, magnitude = measure.sign_magnitude(code, 5)
        bits[f"{name}_s"] = sign
        bits.update({f"{name}_m{k}": bit for k, bit in enumerate(magnitude)})
    position = codes["position"] - fit.SLIDE_FIRST
    bits.update({f"hs_pos{k}": (position >> k) & 1 for k in range(3)})
    for half in "eo":
        for slicer in "abx":
            for k, bit in enumerate(measure.twos_complement(codes[f"thr_{half}_{slicer}"], 9)):
                bits[f"thr_{half}_{slicer}{k}"] = bit
    return bits


LANE_PORTS = None


def lane_ports():
    global LANE_PORTS
    if LANE_PORTS is None:
        text = (ROOT / "spice" / "rx_lane.spice").read_text().replace("\n+", " ")
        line = next(line for line in text.splitlines() if line.lower().startswith(".subckt rx_lane"))
        LANE_PORTS = line.split()[2:]
    return LANE_PORTS


def lane_instance(setup, codes, clock_rise, bits):
    """The lane behind the driver and channel. With clock_rise None the clocks rest low."""
    vdd = setup.vdd
    lines = ["* SUPPLY AND BIAS", f"vdd vdd 0 {vdd}", f"vref vref 0 {vdd}", f"iiref vref iref {IREF}", "",
             "* DRIVER AND CHANNEL", driver.driver_text(bits, "chin_p", "chin_n", lead_in=LEAD_IN),
             "xchannel chin_p chin_n inp inn 0 channel", "", "* CLOCKS"]
    for k, net in enumerate(("ck0", "ck90", "ck180", "ck270")):
        if clock_rise is None:
            lines.append(f"v_{net} {net}_src 0 0\nr_{net} {net}_src {net} {CLOCK_OHMS}")
        else:
            lines.append(clock_source(net, clock_rise + k * CLOCK / 4, vdd))
    lines += ["", "* CODES"]
    lines += [code_source(net, bit, vdd) for net, bit in lane_codes(codes).items()]
    nets = ["0" if port == "vss" else port for port in lane_ports()]
    lines += ["", "* LANE", "xlane " + " ".join(nets) + " rx_lane", ""]
    return "\n".join(lines)


# BLOCK SIMULATIONS
def slicer_fixture(setup, inputs, codes):
    """A clock buffer loaded as in the lane, driving three slicers with their own inputs and thresholds."""
    vdd = setup.vdd
    lines = [f"vdd vdd 0 {vdd}", f"vref vref 0 {vdd}", f"iiref vref iref {IREF}",
             "xbias iref vbn vdd 0 bias", "xck ck k vdd 0 clkbuf"]
    for index, (wave, code) in enumerate(zip(inputs, codes)):
        lines.append(f"v_ip{index} ip{index}_src 0 pwl({wave[0]})")
        lines.append(f"v_in{index} in{index}_src 0 pwl({wave[1]})")
        lines.append(f"r_ip{index} ip{index}_src ip{index} 200")
        lines.append(f"r_in{index} in{index}_src in{index} 200")
        for k, bit in enumerate(measure.twos_complement(code, 9)):
            lines.append(code_source(f"b{index}_{k}", bit, vdd))
        lines.append(f"xth{index} {' '.join(f'b{index}_{k}' for k in range(9))} thp{index} thn{index} vbn vdd 0 thdac")
        lines.append(f"xs{index} ip{index} in{index} thp{index} thn{index} k q{index} qb{index} vdd 0 slicer")
    lines.append("xml q0 q1 q2 k 0 0 ml vdd 0 mux_latch")
    lines += [f"xf{k} 0 k f{k} vdd 0 dff" for k in range(12)]
    return "\n".join(lines)


def pwl_text(points):
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in points)


def differential_steps(common, levels, times, edge=20e-12):
    """PWL texts for the two legs of a differential input that holds levels[k] from times[k]."""
    plus, minus = [(0.0, common + levels[0] / 2)], [(0.0, common - levels[0] / 2)]
    for level, start in zip(levels[1:], times[1:]):
        previous = plus[-1][1] - common
        plus += [(start - edge / 2, common + previous), (start + edge / 2, common + level / 2)]
        minus += [(start - edge / 2, common - previous), (start + edge / 2, common - level / 2)]
    return pwl_text(plus), pwl_text(minus)


def threshold_voltages(setup, code):
    """Differential thdac output at +code and -code, which centres the trip-point ramps."""
    vdd = setup.vdd
    lines = [f"vdd vdd 0 {vdd}", f"vref vref 0 {vdd}", f"iiref vref iref {IREF}", "xbias iref vbn vdd 0 bias"]
    for index, value in enumerate((code, -code)):
        for k, bit in enumerate(measure.twos_complement(value, 9)):
            lines.append(code_source(f"b{index}_{k}", bit, vdd))
        lines.append(f"xth{index} {' '.join(f'b{index}_{k}' for k in range(9))} thp{index} thn{index} vbn vdd 0 thdac")
    text = deck_head(setup, "threshold voltages") + "\n".join(lines) + "\n" + setup.bias_nodeset()
    text += ".control\nset num_threads=1\nop\nprint v(thp0)-v(thn0) v(thp1)-v(thn1)\n.endc\n.end\n"
    output = run_ngspice(setup.folder, "thresholds", text)
    values = [float(line.split("=")[1]) for line in output.splitlines() if "v(thp" in line and "=" in line]
    if len(values) != 2 or not values[0] > 0 > values[1]:
        raise MeasureError(f"threshold DAC outputs at +-{code}: {values}")
    return values


def slicer_run(setup, name, scan, spans, code, count, below):
    """One run of the slicer fixture.

    With scan, slicer 0 sees a 40 mV step swept across its clock edges. Slicers 1 and 2 sit at
    threshold codes +code and -code and see rising ramps over spans, after warm-up cycles below
    them by below, so that every trip point is approached from below.
    """
    first = 2e-9 + 2 * CLOCK
    edges = first + CLOCK * np.arange(count)
    offsets = -60e-12 + 330e-12 * np.arange(count) / (count - 1)
    quiet = (f"0 {setup.common - 0.01}", f"0 {setup.common + 0.01}")
    waves = [quiet]
    if scan:
        levels, times = [-0.02], [0.0]
        for edge, offset in zip(edges, offsets):
            levels += [0.02, -0.02]
            times += [edge + offset, edge + CLOCK / 2 + 100e-12]
        waves = [differential_steps(setup.common, levels, times)]
    ramps = []
    for low, high in spans:
        ramp = np.linspace(low, high, count)
        times = [0.0] + [edge - CLOCK / 2 + 100e-12 for edge in edges]
        waves.append(differential_steps(setup.common, [low - below] + list(ramp), times))
        ramps.append(ramp)
    stop = first + count * CLOCK
    text = deck_head(setup, "slicer blocks") + slicer_fixture(setup, waves, [0, code, -code]) + "\n" + setup.bias_nodeset()
    text += "\n" + clock_source("ck", first - 2 * CLOCK, setup.vdd) + "\n"
    text += f".tran {STEP:g} {stop:.6e}\n" + control("run", ["v(q0)", "v(q1)", "v(q2)"], f"{name}.txt")
    run_ngspice(setup.folder, name, text)
    wave = measure.read_wrdata(setup.folder / f"{name}.txt", ["v(q0)", "v(q1)", "v(q2)"])
    instants = edges + 0.55 * CLOCK
    decisions = [measure.logic_levels(measure.sample(wave["time"], wave[f"v(q{index})"], instants), setup.vdd)
                 for index in range(3)]

    delay = measure.switch_point(decisions[0], offsets, 1) if scan else None
    trips = [measure.switch_point(bits, ramp, 0) for bits, ramp in zip(decisions[1:], ramps)]
    return delay, trips


def slicer_blocks(setup, code=100, count=40):
    """Sampling delay, input offset and threshold LSB of a slicer behind its clock buffer.

    The ramps run from a fifth to 1.6 times the DAC outputs at threshold codes +code and -code,
    in steps of about 8 mV. A finer second ramp was dropped, because these slicers trip up to
    about 15 mV later after a long run of large overdrive than after small steps, which the
    fine ramp then missed.
    """
    spans = [tuple(sorted((0.2 * volts - 0.05 * np.sign(volts), 1.6 * volts + 0.05 * np.sign(volts))))
             for volts in threshold_voltages(setup, code)]
    delay, trips = slicer_run(setup, "slicers", True, spans, code, count, 0.1)
    return delay, (trips[0] + trips[1]) / 2, (trips[0] - trips[1]) / (2 * code)


def tap_steps(setup):
    """h2 and sliding DAC steps at the summer output, from DC runs at full scale."""
    vdd = setup.vdd
    lines = [f"vdd vdd 0 {vdd}", f"vref vref 0 {vdd}", f"iiref vref iref {IREF}", "xbias iref vbn vdd 0 bias",
             "xpadp inp vdd 0 rx_pad", "xpadn inn vdd 0 rx_pad", "xterm inp inn vdd 0 rx_term",
             "xctle inp inn cp cn c1 c1 c1 cal vbn vdd 0 ctle",
             f"v_c1 c1 0 {vdd}", f"v_cal cal 0 {vdd}",
             "xsum cp cn op on h2d hsd h2s m1 m1 m1 m1 m1 hss m1 m1 m1 m1 m1 vbn vdd 0 summer",
             f"v_m1 m1 0 {vdd}", "v_h2s h2s 0 0", "v_hss hss 0 0", "v_h2d h2d 0 0", "v_hsd hsd 0 0",
             "cl_p op 0 45f", "cl_n on 0 45f"]
    runs = []
    for name in ("h2d", "hsd"):
        for level in (vdd, 0):
            runs.append(f"alter v_h2d dc = 0\nalter v_hsd dc = 0\nalter v_{name} dc = {level}\nop\n"
                        f"print v(op)-v(on)\nprint (v(op)+v(on))/2\nprint (v(cp)+v(cn))/2\n"
                        f"print v(vbn)\nprint (v(inp)+v(inn))/2")
    text = deck_head(setup, "tap steps") + "\n".join(lines) + "\n"
    text += ".control\nset num_threads=1\n" + "\n".join(runs) + "\n.endc\n.end\n"
    output = run_ngspice(setup.folder, "taps", text)
    values = [float(line.split("=")[1]) for line in output.splitlines() if line.strip().startswith("v(op)-v(on) =")]
    commons = [float(line.split("=")[1]) for line in output.splitlines() if line.strip().startswith("(v(op)+v(on))/2 =")]
    inputs = [float(line.split("=")[1]) for line in output.splitlines() if line.strip().startswith("(v(cp)+v(cn))/2 =")]
    bias = [float(line.split("=")[1]) for line in output.splitlines() if line.strip().startswith("v(vbn) =")]
    pads = [float(line.split("=")[1]) for line in output.splitlines() if line.strip().startswith("(v(inp)+v(inn))/2 =")]
    if len(values) != 4 or len(commons) != 4 or len(inputs) != 4 or len(bias) != 4 or len(pads) != 4:
        raise MeasureError(f"tap steps: {len(values)} operating points instead of 4")
    h2 = (values[1] - values[0]) / 62
    slide = (values[3] - values[2]) / 62
    if h2 <= 0 or slide <= 0:
        raise MeasureError(f"a tap DAC has the wrong sign: h2 {h2:g}, sliding {slide:g}")
    setup.bias, setup.pad_common = float(np.mean(bias)), float(np.mean(pads))
    return h2, slide, float(np.mean(commons)), float(np.mean(inputs))


def front_end(setup, bits):
    """Driver, channel, pads, CTLE and both summers with their slicers and thresholds, clocks at rest.

    The flops, muxes and divider of the lane are left out, because with the clocks at rest and the
    taps at zero they only hold static levels.
    """
    vdd = setup.vdd
    lines = ["* SUPPLY AND BIAS", f"vdd vdd 0 {vdd}", f"vref vref 0 {vdd}", f"iiref vref iref {IREF}",
             "xbias iref vbn vdd 0 bias", "", "* DRIVER AND CHANNEL",
             driver.driver_text(bits, "chin_p", "chin_n", lead_in=LEAD_IN),
             "xchannel chin_p chin_n inp inn 0 channel", "", "* FRONT END",
             "xpadp inp vdd 0 rx_pad", "xpadn inn vdd 0 rx_pad", "xterm inp inn vdd 0 rx_term",
             "xctle inp inn cp cn hi hi hi lo vbn vdd 0 ctle",
             f"v_hi hi_src 0 {vdd}", f"r_hi hi_src hi {CODE_OHMS}", "v_lo lo_src 0 0", f"r_lo lo_src lo {CODE_OHMS}",
             "v_ck ck_src 0 0", f"r_ck ck_src ck {CLOCK_OHMS}", ""]
    for half in ("even", "odd"):
        lines.append(f"x{half}_sum cp cn {half}_p {half}_n lo lo lo lo lo lo lo lo lo lo lo lo lo lo vbn vdd 0 summer")
        for slicer in "abx":
            zeros = " ".join(["lo"] * 9)
            lines.append(f"x{half}_th{slicer} {zeros} {half}_t{slicer}p {half}_t{slicer}n vbn vdd 0 thdac")
            lines.append(f"x{half}_sl{slicer} {half}_p {half}_n {half}_t{slicer}p {half}_t{slicer}n ck "
                         f"{half}_q{slicer} {half}_qb{slicer} vdd 0 slicer")
    return "\n".join(lines) + "\n"


def pulse_response(setup):
    """Pads to even summer output for one bit.

    One run holds an isolated one among zeros and a second run the zeros alone, so that the slow
    settling from the zero lead-in drops out of the difference: p = (with - without) / 2.
    """
    before, after = 20, 48
    waves = []
    for name, pulse in (("pulse", 1), ("base", 0)):
        bits = [0] * before + [pulse] + [0] * after
        stop = driver.pattern_start(LEAD_IN) + len(bits) * UI
        text = deck_head(setup, "pulse response", *setup.levels) + front_end(setup, bits) + setup.nodesets()
        text += f".tran {2 * STEP:g} {stop:.6e}\n" + control("run", ["v(even_p)", "v(even_n)"], f"{name}.txt")
        run_ngspice(setup.folder, name, text)
        wave = measure.read_wrdata(setup.folder / f"{name}.txt", ["v(even_p)", "v(even_n)"])
        waves.append((wave["time"], wave["v(even_p)"] - wave["v(even_n)"]))
    launch = driver.pattern_start(LEAD_IN) + before * UI
    tau = np.arange(0, (after - 2) * UI, 2e-12)
    with_pulse, without = (np.interp(launch + tau, time, diff) for time, diff in waves)
    return tau, (with_pulse - without) / 2


# LANE RUN
def lane_run(setup, codes, delay, phase):
    sequence = prbs.prbs7(SETTLE_BITS + COMPARED_BITS + TAIL_BITS)
    window = sequence[SETTLE_BITS:SETTLE_BITS + COMPARED_BITS]
    if 2 * sum(window) != len(window):
        raise MeasureError("the compared PRBS7 window is not balanced")
    start = driver.pattern_start(LEAD_IN)
    stop = start + len(sequence) * UI
    even_sample = start + phase
    clock_rise = even_sample - delay
    probes = ["v(xlane.xeven.sump)", "v(xlane.xeven.sumn)", "v(xlane.xodd.sump)", "v(xlane.xodd.sumn)",
              "v(clk400)", "v(inp)", "v(inn)", "v(iref)", "i(vdd)"]
    probes += [f"v(rx_data{k})" for k in range(4)] + [f"v(rx_err{k})" for k in range(4)]
    text = deck_head(setup, "lane", *setup.levels) + lane_instance(setup, codes, clock_rise, sequence)
    text += setup.nodesets("xlane.")
    text += f".options klu\n.tran {STEP:g} {stop:.6e}\n" + control("run", probes, "lane.txt")
    run_ngspice(setup.folder, "lane", text)
    wave = measure.read_wrdata(setup.folder / "lane.txt", probes)
    return sequence, even_sample, wave


def lane_figures(setup, codes, sequence, even_sample, wave):
    time = wave["time"]
    compared = range(SETTLE_BITS, SETTLE_BITS + COMPARED_BITS)
    instants = np.array([even_sample + index * UI for index in compared])
    start, stop = instants[0] - UI / 2, instants[-1] + UI / 2

    # received bits
    edges = measure.rising_edges(time, wave["v(clk400)"], setup.vdd / 2)
    edges = edges[(edges > start) & (edges < time[-1] - UI / 2)]
    words = [[measure.logic_levels(measure.sample(time, wave[f"v(rx_data{k})"], [edge]), setup.vdd)[0]
              for k in range(4)] for edge in edges]
    errors_words = [[measure.logic_levels(measure.sample(time, wave[f"v(rx_err{k})"], [edge]), setup.vdd)[0]
                     for k in range(4)] for edge in edges]
    received = measure.words_to_bits(words)
    errors, count, shift = measure.align_and_count(
        sequence[:SETTLE_BITS + COMPARED_BITS], received, SETTLE_BITS, range(-len(received), len(sequence)))
    print(f"capture_shift = {shift}")

    # eye at the summer outputs
    samples, bits, previous = [], [], []
    for index, instant in zip(compared, instants):
        half = "even" if index % 2 == 0 else "odd"
        diff = wave[f"v(xlane.x{half}.sump)"] - wave[f"v(xlane.x{half}.sumn)"]
        samples.append(measure.sample(time, diff, [instant])[0])
        bits.append(sequence[index])
        previous.append(sequence[index - 1])
    eye = measure.eye_height(samples, bits, previous, codes["h1"])

    # bus order: bit 0 even, rx_err beside its own bit
    order_errors = measure.bus_order_errors(shift, measure.words_to_bits(errors_words), SETTLE_BITS, samples,
                                            (codes["level_even_v"], codes["level_odd_v"]), 0.01)

    # energy and pad balance
    power = setup.vdd * -wave["i(vdd)"] + wave["v(iref)"] * IREF
    energy = measure.energy_per_bit(time, power, start, stop, 1 / UI)
    pads = measure.mean_over(time, wave["v(inp)"] - wave["v(inn)"], start, stop)
    return {"prbs_errors": errors, "prbs_bits": count, "eye_height_mv": eye * 1e3,
            "energy_pj_per_bit": energy * 1e12, "pad_mean_mv": pads * 1e3, "bus_order_errors": order_errors}


# MAIN
class Setup:
    def __init__(self, header, netlist, folder, vdd, levels):
        self.header, self.netlist, self.folder = header, netlist, Path(folder)
        self.vdd = vdd
        self.levels = levels
        self.common = 1.3
        self.ctle_common = 1.4
        self.bias = 0.95
        self.pad_common = 1.1

    def bias_nodeset(self):
        return f".nodeset v(iref)={self.bias:.4f} v(vbn)={self.bias:.4f}\n"

    def nodesets(self, prefix=""):
        """Starting guesses for the bias, the pads, the CTLE and the summer outputs.

        At ff, with signoff's start-up file, dynamic gmin stepping failed and true gmin stepping
        settled on a solution with vbn at 9 mV and 0.39 A from vdd, so the runs start from the
        levels of the DC tap run.
        """
        summers = ("xeven.sump", "xeven.sumn", "xodd.sump", "xodd.sumn") if prefix else (
            "even_p", "even_n", "odd_p", "odd_n")
        guesses = [f"v(iref)={self.bias:.4f}", f"v({prefix}vbn)={self.bias:.4f}",
                   f"v(inp)={self.pad_common:.4f}", f"v(inn)={self.pad_common:.4f}",
                   f"v({prefix}cp)={self.ctle_common:.4f}", f"v({prefix}cn)={self.ctle_common:.4f}"]
        guesses += [f"v({prefix}{node})={self.common:.4f}" for node in summers]
        return ".nodeset " + " ".join(guesses) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    args = parser.parse_args(argv)
    if not (args.header and args.netlist and args.dir):
        parser.error("needs SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR (or --header, --netlist, --dir)")
    levels = [str(ROOT / "spice" / "rx_half.spice"), str(ROOT / "spice" / "rx_lane.spice"),
              str(ROOT / "channel" / "channel.spice")]
    setup = Setup(Path(args.header).resolve(), Path(args.netlist).resolve(), Path(args.dir).resolve(), args.vdd, levels)
    setup.folder.mkdir(parents=True, exist_ok=True)

    # blocks
    h2_lsb, slide_lsb, setup.common, setup.ctle_common = tap_steps(setup)
    delay, offset, threshold_lsb = slicer_blocks(setup)
    print(f"sampling_delay_ps = {delay * 1e12:.1f}")
    print(f"slicer_offset_mv = {offset * 1e3:.2f}")
    print(f"threshold_lsb_mv = {threshold_lsb * 1e3:.3f}")
    print(f"h2_lsb_mv = {h2_lsb * 1e3:.3f}")
    print(f"slide_lsb_mv = {slide_lsb * 1e3:.3f}")
    print(f"summer_common_v = {setup.common:.3f}")

    # front end and codes
    tau, pulse = pulse_response(setup)
    phase = fit.best_phase(tau, pulse, UI, h2_lsb, slide_lsb, threshold_lsb)
    result = fit.zero_force(fit.cursors_at(tau, pulse, phase, UI), h2_lsb, slide_lsb, threshold_lsb, offset)
    codes = {"h2": result.h2_code, "slide": result.slide_code, "position": result.slide_position,
             "thr_e_a": result.threshold_a, "thr_e_b": result.threshold_b, "thr_e_x": result.level_even,
             "thr_o_a": result.threshold_a, "thr_o_b": result.threshold_b, "thr_o_x": result.level_odd,
             "h1": result.h1, "level_even_v": result.h0 + result.h1, "level_odd_v": result.h0 - result.h1}
    print(f"main_cursor_mv = {result.h0 * 1e3:.2f}")
    print(f"h1_mv = {result.h1 * 1e3:.2f}")
    print(f"sample_phase_ps = {phase * 1e12:.1f}")
    (setup.folder / "codes.json").write_text(json.dumps(
        {"codes": codes, "cursors_mv": {k: v * 1e3 for k, v in result.cursors.items()}}, indent=1))

    # lane
    sequence, even_sample, wave = lane_run(setup, codes, delay, phase)
    info = json.loads((setup.folder / "codes.json").read_text())
    info["compared_instants"] = [even_sample + SETTLE_BITS * UI, even_sample + (SETTLE_BITS + COMPARED_BITS - 1) * UI]
    (setup.folder / "codes.json").write_text(json.dumps(info, indent=1))
    figures = lane_figures(setup, codes, sequence, even_sample, wave)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    if abs(figures["pad_mean_mv"]) > 10:
        print(f"mean pad differential {figures['pad_mean_mv']:.1f} mV exceeds 10 mV", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
