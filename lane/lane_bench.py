#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "channel"), str(ROOT / "flow"), str(ROOT)]

import deck  # noqa: E402
from deck import CLOCK, CLOCK_OHMS, CODE_OHMS, EDGE, IREF, STEP, UI, clock_source, code_source, control  # noqa: E402
from deck import deck_head, printed, run_ngspice, MeasureError, SimulationError  # noqa: E402
import measure  # noqa: E402
import driver  # noqa: E402
import flow_bench  # noqa: E402
import prbs  # noqa: E402

CAPTURE_PERIOD = 2 * CLOCK  # clk400 from the divider
WORD_PERIOD = 8 * CLOCK  # clk100, the logic's clock
STRETCH = UI != driver.DESIGN_PERIOD
# The compared window holds as many ones as zeros of the PRBS7, so that the mean pad differential
# measures only the offset left on the coupling capacitors.
SETTLE_BITS = 16
COMPARED_BITS = 162
# The last compared word is captured within 15 bits at tt, ss and ff. At 2 Gb/s the channel's
# fixed flight time is more bits, and tt needs 24 there, so the stretch rate gets a spare word.
TAIL_BITS = 28 if STRETCH else 16
LEAD_IN = 4e-9
RESET_OHMS = 1000
RESET_CYCLES = 4  # ck90 periods with rst_n low after the first edge
RESET_EDGES = 3  # the divider's clk400 and clk100 first rise on the third ck90 edge after the release
CHANNEL = ROOT / "channel" / "channel.spice"

# TRAINING
TRAIN_UIS = 300_000
TRAIN_SEED = 1
TRAIN_PATTERN = "prbs31"
POSITIONS = 6
THRESHOLDS = ("thr_e_a", "thr_e_b", "thr_e_x", "thr_o_a", "thr_o_b", "thr_o_x")
STATES = ("RESET", "LOAD", "CAL", "ADAPT", "SEARCH", "TRACK", "LOCKED", "FAIL")
STATUS = 0x01
SLIDING_OFF = 1 << 10  # STATUS bit 10, no echo above the search's floor
REGISTERS = {"h2": 0x03, "hs": 0x04, "hs_pos": 0x05, "level_even": 0x06, "level_odd": 0x07,
             "trim_e_a": 0x08, "trim_e_b": 0x09, "trim_e_x": 0x0A, "trim_o_a": 0x0B, "trim_o_b": 0x0C,
             "trim_o_x": 0x0D, "h1_scale": 0x1F}
# WHOLE IP
# The routed logic's power is reported at the flow's slow and fast Liberty corners only, so the
# lane at ss is paired with slow and at ff with fast.
LOGIC_CORNERS = {"ss": "slow", "ff": "fast"}
LOGIC_MODES = ("mission", "train")

# POWER-UP
# Neither stepping method finds the whole lane's operating point at ff. The lane is therefore
# powered up alone from zero under uic, with its clocks at rest, and its final node voltages
# are the lane run's nodesets, from which plain Newton converges.
SUPPLY_RAMP = 2e-9
# It runs on a DC twin of the channel, whose T lines are 1 mohm resistors. The coupling
# capacitors pass no DC current, so the twin holds the channel's DC point. The T lines' own
# step control held the real channel to steps of about 60 ps (7,700 points in 500 ns, 544 on the twin).
POWER_UP = 500e-9  # vbn (R1 and the tail gates) and the channel's common mode have time constants near 35 ns
POWER_UP_SAVED = 1e-9  # end of the power-up that is written out
POWER_UP_STEP = 1e-9


# SOURCES
def first_ck90_rise(clock_rise):
    """The lane's first ck90 rise, in its first clock period, at the phase that clock_rise sets."""
    first = (clock_rise + CLOCK / 4) % CLOCK
    if first < EDGE / 2:
        first += CLOCK
    return first


def reset_release(clock_rise):
    """Midpoint of the rst_n edge: halfway between two ck90 rises, RESET_CYCLES periods after the first.

    Halfway keeps the release a quarter period away from either ck90 edge, so the lane's own
    synchroniser takes it on a known edge.
    """
    return first_ck90_rise(clock_rise) + (RESET_CYCLES + 0.5) * CLOCK


def reset_source(release, vdd):
    edge = EDGE + 1.1e-15
    start = release - edge / 2
    return (f"v_rst rst_n_src 0 pwl(0 0 {start:.9e} 0 {start + edge:.9e} {vdd})\n"
            f"r_rst rst_n_src rst_n {RESET_OHMS}")


def lane_codes(codes):
    """Every static code port of rx_lane with the bit that the logic drives onto it.

    codes holds the logic's outputs: ctle_code, h2_code and hs_code (signed), hs_pos, the six
    threshold codes, cal_en and cal_force.
    """
    if codes["ctle_code"] not in range(8) or codes["cal_force"] not in range(4) or codes["cal_en"] not in (0, 1):
        raise MeasureError(f"CTLE code {codes['ctle_code']}, cal_en {codes['cal_en']} or cal_force "
                           f"{codes['cal_force']} out of range")
    bits = {f"ctle_c{k}": (codes["ctle_code"] >> k) & 1 for k in range(3)}
    bits.update({"cal_en": codes["cal_en"], "cal_fa": codes["cal_force"] & 1, "cal_fb": codes["cal_force"] >> 1})
    for name in ("h2", "hs"):
        sign, magnitude = measure.sign_magnitude(codes[f"{name}_code"], 5)
        bits[f"{name}_s"] = sign
        bits.update({f"{name}_m{k}": bit for k, bit in enumerate(magnitude)})
    if codes["hs_pos"] not in range(POSITIONS):
        raise MeasureError(f"hs_pos {codes['hs_pos']} outside 0 to {POSITIONS - 1}")
    bits.update({f"hs_pos{k}": (codes["hs_pos"] >> k) & 1 for k in range(3)})
    for name in THRESHOLDS:
        bits.update({f"{name}{k}": bit for k, bit in enumerate(measure.twos_complement(codes[name], 9))})
    return bits


LANE_PORTS = None


def lane_ports():
    global LANE_PORTS
    if LANE_PORTS is None:
        text = (ROOT / "spice" / "rx_lane.spice").read_text().replace("\n+", " ")
        line = next(line for line in text.splitlines() if line.lower().startswith(".subckt rx_lane"))
        LANE_PORTS = line.split()[2:]
    return LANE_PORTS


def supply_ramp(value):
    """PWL from 0 to value over SUPPLY_RAMP."""
    return f"pwl(0 0 {SUPPLY_RAMP:.6e} {value:.9g})"


def lane_instance(setup, codes, clock_rise, bits, pad_common=None, lead_in=LEAD_IN):
    """The lane behind the driver and channel. With clock_rise None the clocks rest low and rst_n stays low.

    With pad_common the deck is a power-up under uic: vdd, vref, iref and the codes ramp up from
    zero, and the coupling capacitors start charged to the driver's common mode less pad_common.
    """
    vdd = setup.vdd
    if pad_common is None:
        supplies = [f"vdd vdd 0 {vdd}", f"vref vref 0 {vdd}", f"iiref vref iref {IREF}"]
    else:
        supplies = [f"vdd vdd 0 {supply_ramp(vdd)}", f"vref vref 0 {supply_ramp(vdd)}",
                    f"iiref vref iref {supply_ramp(IREF)}", f"v_codes code_high 0 {supply_ramp(vdd)}"]
    lines = ["* SUPPLY AND BIAS", *supplies, "",
             "* DRIVER AND CHANNEL", driver.driver_text(bits, "chin_p", "chin_n", lead_in=lead_in, load_common=pad_common),
             "xchannel chin_p chin_n inp inn 0 channel", "", "* CLOCKS"]
    if clock_rise is not None:
        # The clocks run from the first period on, so that rst_n is held low through RESET_CYCLES
        # ck90 periods. Only their phase is set by clock_rise.
        first_rise = first_ck90_rise(clock_rise) - CLOCK / 4
    for k, net in enumerate(("ck0", "ck90", "ck180", "ck270")):
        if clock_rise is None:
            lines.append(f"v_{net} {net}_src 0 0\nr_{net} {net}_src {net} {CLOCK_OHMS}")
        else:
            lines.append(clock_source(net, first_rise + k * CLOCK / 4, vdd, paired=True))
    if "rst_n" in lane_ports():
        lines += ["", "* RESET"]
        if clock_rise is None:
            lines.append(f"v_rst rst_n_src 0 0\nr_rst rst_n_src rst_n {RESET_OHMS}")
        else:
            lines.append(reset_source(reset_release(clock_rise), vdd))
    lines += ["", "* CODES"]
    if pad_common is None:
        lines += [code_source(net, bit, vdd) for net, bit in lane_codes(codes).items()]
    else:
        lines += [f"r_{net} {'code_high' if bit else '0'} {net} {CODE_OHMS}" for net, bit in lane_codes(codes).items()]
    nets = ["0" if port == "vss" else port for port in lane_ports()]
    lines += ["", "* LANE", "xlane " + " ".join(nets) + " rx_lane", ""]
    return "\n".join(lines)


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
              "v(clk400)", "v(clk100)", "v(ck90)", "v(inp)", "v(inn)", "v(iref)", "v(xlane.vbn)", "i(vdd)"]
    probes += [f"v(rx_data{k})" for k in range(4)] + [f"v(rx_err{k})" for k in range(4)]
    probes += ["v(xlane.k0)", "v(xlane.k180)"]
    if "rst_n" in lane_ports():
        probes.append("v(rst_n)")
    settled = power_up(setup, codes)
    # KLU cannot add a matrix entry for a nodeset on a net that only XSPICE bridges drive, which
    # the behavioural stand-ins have, so they keep the default solver.
    body = lane_instance(setup, codes, clock_rise, sequence) + node_sets(settled)
    body += ".options klu\n" if deck.CHECK_POINTS else ""
    text = deck_head(setup, "lane", *setup.levels) + body
    text += f".tran {STEP:g} {stop:.6e}\n" + control("run", probes, "lane.txt")
    run_ngspice(setup.folder, "lane", text)
    wave = measure.read_wrdata(setup.folder / "lane.txt", probes)
    check_lane_point(wave)
    return sequence, even_sample, wave


def pad_common(setup):
    """DC common mode of the pads, set by rx_term alone, which the coupling capacitors must hold."""
    lines = [f"vdd vdd 0 {setup.vdd}", "xpadp inp vdd 0 rx_pad", "xpadn inn vdd 0 rx_pad", "xterm inp inn vdd 0 rx_term"]
    text = deck_head(setup, "pad common mode") + "\n".join(lines) + "\n"
    text += ".control\nset num_threads=1\nop\nprint (v(inp)+v(inn))/2\n.endc\n.end\n"
    return printed(run_ngspice(setup.folder, "pads", text), "(v(inp)+v(inn))/2", 1)[0]


def dc_channel(text):
    """The channel netlist with every T line replaced by a 1 mohm resistor between its signal ends.

    This holds the DC point only where both ends of a line share one reference node.
    """
    lines, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Tt":
            if len(words) < 5 or words[2] != words[4]:
                raise MeasureError(f"T line without one reference node: {line.strip()}")
            line = f"R{words[0]} {words[1]} {words[3]} 1e-3"
            count += 1
        lines.append(line)
    if count == 0:
        raise MeasureError("the channel holds no T line")
    return "\n".join(lines) + "\n"


def power_up(setup, codes):
    """Node voltages of the lane at the end of a power-up from zero, with the clocks at rest."""
    # the pattern starts after the power-up ends, so the driver only holds its common mode
    body = lane_instance(setup, codes, None, [0], pad_common(setup), lead_in=2 * POWER_UP) + ".options klu\n"
    twin = setup.folder / "channel_dc.spice"
    twin.write_text(dc_channel(CHANNEL.read_text()))
    levels = [str(twin) if Path(level) == CHANNEL else level for level in setup.levels]
    text = deck_head(setup, "lane power-up", *levels) + body
    text += f".tran {POWER_UP_STEP:g} {POWER_UP:.6e} {POWER_UP - POWER_UP_SAVED:.6e} {POWER_UP_STEP:g} uic\n"
    text += control("run", ["all"], "power_up.txt")
    run_ngspice(setup.folder, "power_up", text)
    settled = settled_nodes(measure.read_wrdata(setup.folder / "power_up.txt", []))
    print(f"lane power-up: {len(settled)} nodes, vbn {settled['xlane.vbn']:.4f} V, "
          f"pads {(settled['inp'] + settled['inn']) / 2:.4f} V", file=sys.stderr)
    return settled


def settled_nodes(wave):
    """The last value of every node of the lane, the channel and the lane's ports.

    Branch currents, device-internal nodes (names with #) and the bench's own sources are left out.
    """
    ports = {port for port in lane_ports() if port not in ("vdd", "vss")} | {"chin_p", "chin_n"}
    settled = {name: float(values[-1]) for name, values in wave.items()
               if "#" not in name and (name.startswith(("xlane.", "xchannel.")) or name in ports)}
    missing = sorted({"xlane.vbn", "inp", "inn"} - set(settled))
    if missing:
        raise MeasureError(f"the power-up gives no value of {', '.join(missing)}")
    return settled


def node_sets(settled):
    # .ic holds in place of nodesets pass the operating point, but the first time step then
    # fails on a singular channel line.
    return "".join(f".nodeset v({name})={value:.9g}\n" for name, value in sorted(settled.items()))


def check_lane_point(wave):
    """The operating-point check on the first row of the lane's waves."""
    commons = [(wave[f"v(xlane.x{half}.sump)"][0] + wave[f"v(xlane.x{half}.sumn)"][0]) / 2 for half in ("even", "odd")]
    deck.check_operating_point("lane", wave["v(xlane.vbn)"][0], commons, -wave["i(vdd)"][0],
                          (wave["v(inp)"][0] + wave["v(inn)"][0]) / 2)


def slicer_clock_edges(setup, wave, pin_rises, indices):
    """Rise of each compared bit's slicer clock at vdd/2: k0 drives the even half and k180 the odd half.

    pin_rises[j] is the clock pin's rise for bit indices[j]; its buffered edge is the one within a UI after it.
    """
    time = wave["time"]
    edges = {half: measure.rising_edges(time, wave[f"v(xlane.{net})"], setup.vdd / 2)
             for half, net in (("even", "k0"), ("odd", "k180"))}
    crossings = np.empty(len(indices))
    for parity, half in enumerate(("even", "odd")):
        mine = np.asarray(indices) % 2 == parity
        crossings[mine] = measure.edges_after(edges[half], np.asarray(pin_rises)[mine], UI)
    return crossings


def lane_figures(setup, levels, sequence, even_sample, delay, wave):
    """Lane figures and the slicer clock edges of the compared bits.

    levels holds h1 and the even and odd data levels in volts at the summer output. The summer
    outputs are read where each half's buffered slicer clock crosses vdd/2, which is where the plan
    defines the eye, ahead of the slicers' kickback.
    """
    time = wave["time"]
    compared = range(SETTLE_BITS, SETTLE_BITS + COMPARED_BITS)
    instants = np.array([even_sample + index * UI for index in compared])
    start, stop = instants[0] - UI / 2, instants[-1] + UI / 2
    crossings = slicer_clock_edges(setup, wave, instants - delay, list(compared))

    # received bits
    edges = measure.rising_edges(time, wave["v(clk400)"], setup.vdd / 2)
    edges = edges[(edges > start) & (edges < time[-1] - UI / 2)]
    words = [[measure.logic_levels(measure.sample(time, wave[f"v(rx_data{k})"], [edge]), setup.vdd)[0]
              for k in range(4)] for edge in edges]
    errors_words = [[measure.logic_levels(measure.sample(time, wave[f"v(rx_err{k})"], [edge]), setup.vdd)[0]
                     for k in range(4)] for edge in edges]
    received = measure.words_to_bits(words)
    errors, count, shift = measure.align_and_count(
        sequence[:SETTLE_BITS + COMPARED_BITS], received, SETTLE_BITS, range(-len(received), len(sequence)),
        COMPARED_BITS)

    # eye at the summer outputs, at the slicer clock edges
    samples, bits, previous = [], [], []
    for index, instant in zip(compared, crossings):
        half = "even" if index % 2 == 0 else "odd"
        diff = wave[f"v(xlane.x{half}.sump)"] - wave[f"v(xlane.x{half}.sumn)"]
        samples.append(measure.sample(time, diff, [instant])[0])
        bits.append(sequence[index])
        previous.append(sequence[index - 1])
    eye = measure.eye_height(samples, bits, previous, levels["h1"])

    # bus order: bit 0 even, rx_err beside its own bit
    order_errors = measure.bus_order_errors(shift, measure.words_to_bits(errors_words), SETTLE_BITS, samples,
                                            (levels["level_even_v"], levels["level_odd_v"]), 0.01)

    # trained levels against the summer output on the pattern each error slicer judges
    level_figures = {}
    for half, parity, before in (("even", 0, 1), ("odd", 1, 0)):
        trained = levels[f"level_{half}_v"] * 1e3
        summer = measure.pattern_mean(samples, bits, previous, compared, parity, before) * 1e3
        level_figures.update({f"level_trained_{half}_mv": trained, f"level_summer_{half}_mv": summer,
                              f"level_diff_{half}_mv": trained - summer})

    # energy and pad balance
    power = setup.vdd * -wave["i(vdd)"] + wave["v(iref)"] * IREF
    energy = measure.energy_per_bit(time, power, start, stop, 1 / UI)
    pads = measure.mean_over(time, wave["v(inp)"] - wave["v(inn)"], start, stop)
    figures = {"prbs_errors": errors, "prbs_bits": count, "capture_shift": shift, "eye_height_mv": eye * 1e3,
               "edge_to_sampling_ps": float(np.mean(instants - crossings)) * 1e12,
               "energy_pj_per_bit": energy * 1e12, "pad_mean_mv": pads * 1e3, "bus_order_errors": order_errors,
               **level_figures}
    return figures, crossings


def reset_figures(setup, wave, release):
    """clk400 edges while rst_n is low, and ck90 rises from the release to the first clk400 rise."""
    time = wave["time"]
    clk400 = measure.rising_edges(time, wave["v(clk400)"], setup.vdd / 2)
    ck90 = measure.rising_edges(time, wave["v(ck90)"], setup.vdd / 2)
    after = clk400[clk400 > release]
    if after.size == 0:
        raise MeasureError("clk400 never rises after the reset release")
    held = int(np.count_nonzero(clk400 < release))
    return {"reset_clk400_edges": held,
            "reset_release_cycles": int(np.count_nonzero((ck90 > release) & (ck90 < after[0])))}


def reset_faults(figures):
    faults = []
    if figures["reset_clk400_edges"]:
        faults.append(f"clk400 rose {figures['reset_clk400_edges']} times while rst_n was low")
    if figures["reset_release_cycles"] != RESET_EDGES:
        faults.append(f"clk400 first rose after {figures['reset_release_cycles']} ck90 edges from the release, "
                      f"not {RESET_EDGES}")
    return faults


# TRAINED CODES
def register_fields(registers):
    """Signed fields of the register dump that the threshold and tap codes are built from."""
    if len(registers) <= max(REGISTERS.values()):
        raise MeasureError(f"the register dump holds {len(registers)} registers")
    fields = {}
    for name, address in REGISTERS.items():
        value = int(registers[address])
        if not 0 <= value < 1 << 16:
            raise MeasureError(f"register {address:#04x} reads {value}, not a 16-bit value")
        fields[name] = value - (1 << 16) if value & 0x8000 else value
    for name in ("h2", "hs"):
        magnitude = fields[name] & 0x1F
        fields[name] = -magnitude if fields[name] & 0x20 else magnitude
    return fields


def saturated(value):
    return max(-256, min(255, value))


H1_SCALE_DEFAULT = 23    # H1_SCALE at reset, error-slicer LSB over data-slicer LSB in 1/16


def scaled_h1(level_even, level_odd, scale):
    """h1 in data-slicer codes as gumtap_thresholds makes it: (difference x scale + 16) / 32, rounded down."""
    product = (level_even - level_odd) * scale + 16
    return max(-512, min(511, product >> 5))


def driven_thresholds(fields, use_h1):
    """Threshold codes as gumtap_thresholds drives them from the levels and trims.

    A and B sit at +h1 and -h1 plus their trims once the coarse level search is done, and at
    their trims alone before it. h1 is half the level difference in error-slicer codes, carried
    to data-slicer codes by H1_SCALE (fields["h1_scale"], its reset value when the dump lacks it).
    """
    scale = fields.get("h1_scale", H1_SCALE_DEFAULT)
    if not isinstance(scale, int) or not 0 <= scale <= 63:
        raise MeasureError(f"H1_SCALE {scale!r} is not 0 to 63")
    h1 = scaled_h1(fields["level_even"], fields["level_odd"], scale) if use_h1 else 0
    codes = {}
    for half, level in (("e", fields["level_even"]), ("o", fields["level_odd"])):
        codes[f"thr_{half}_a"] = saturated(h1 + fields[f"trim_{half}_a"])
        codes[f"thr_{half}_b"] = saturated(-h1 + fields[f"trim_{half}_b"])
        codes[f"thr_{half}_x"] = saturated(level + fields[f"trim_{half}_x"])
    return codes


def check_trained_codes(codes, registers):
    """Fail unless the codes at the logic's pins agree with its registers; True when A and B carry h1."""
    fields = register_fields(registers)
    for name, key in (("h2", "h2_code"), ("hs", "hs_code"), ("hs_pos", "hs_pos")):
        if fields[name] != codes[key]:
            raise MeasureError(f"{key} {codes[key]} at the pins, {fields[name]} in the register")
    pins = {name: codes[name] for name in THRESHOLDS}
    for use_h1 in (True, False):
        if driven_thresholds(fields, use_h1) == pins:
            return use_h1
    raise MeasureError(f"threshold codes at the pins {pins} are not the levels and trims of the registers {fields}")


def lane_levels(params, codes):
    """h1 and the two data levels in volts at the summer output, from the error slicers' codes.

    A level is where its error slicer trips on the pattern that it judges: code x LSB plus its
    offset, and for the even half (a 1 after a 1) plus the trip's shift after a previous 1 at that code.
    """
    volts = {half: codes[f"thr_{half}_x"] * params.threshold_lsb[f"{half}_x"] + params.offsets[f"{half}_x"]
             for half in "eo"}
    start, slope = params.history_shift["e_x"]
    volts["e"] += start + slope * codes["thr_e_x"]
    return {"h1": (volts["e"] - volts["o"]) / 2, "level_even_v": volts["e"], "level_odd_v": volts["o"]}


def eye_error_pct(model, transistor):
    """100 x (model eye - transistor eye) / transistor eye."""
    if model is None or transistor is None or not np.isfinite(model) or not np.isfinite(transistor):
        raise MeasureError(f"an eye is missing (model {model}, transistor {transistor})")
    if transistor <= 0:
        raise MeasureError(f"the transistor lane's eye is closed ({transistor * 1e3:.1f} mV)")
    return 100 * (model - transistor) / transistor


def train_lane(params_path, ctle_code, echo_ui, folder):
    """The RTL's end state on the model link. A training that neither locked nor failed is a result too."""
    from dv import sim
    from dv.train import TrainingTimeout, train

    try:
        return train(str(params_path), echo_ui, pattern=TRAIN_PATTERN, uis=TRAIN_UIS, seed=TRAIN_SEED,
                     out_dir=str(folder), ctle_code=ctle_code)
    except TrainingTimeout as error:
        return error.result
    except sim.SimulationError as error:
        raise SimulationError(f"training: {error}") from error


def sliding_tap_on(result):
    """True when the search placed the sliding tap: it went on to TRACK with STATUS bit 10 clear."""
    try:
        status = result["registers"][STATUS]
        seen = [entry[1] for entry in result["history"]]
    except (KeyError, IndexError, TypeError) as error:
        raise MeasureError(f"the training result lacks STATUS or its state history ({error!r})") from error
    if not isinstance(status, int) or not 0 <= status < 1 << 16:
        raise MeasureError(f"STATUS reads {status!r}, not a 16-bit value")
    return "TRACK" in seen and not status & SLIDING_OFF


def nominal_echo_ui():
    import generate
    return int(round(generate.load_params(generate.PARAMS)["echo"]["cursor"]))


def training_echo():
    """Echo of the training link: the channel's nominal cursor, or the committed layout at the stretch rate.

    The echo card is sized for its cursor at the design rate. At another rate that card puts the
    echo elsewhere, so the link then trains on the lane's own channel.
    """
    from model import link as model_link
    return model_link.COMMITTED if STRETCH else nominal_echo_ui()


def echo_lobe_ui(folder):
    """Centre lobe of the committed channel's echo at the pads, in UI after the main peak (channel notes)."""
    import generate
    return generate.echo_alone(None, bit_period=UI, workdir=folder)["lobe_ui"]


def divider_clocks(setup, wave, start):
    """Mean frequencies of clk400 and clk100 in MHz from start to the end of the run."""
    rates = {}
    for net in ("clk400", "clk100"):
        edges = measure.rising_edges(wave["time"], wave[f"v({net})"], setup.vdd / 2)
        edges = edges[edges > start]
        if edges.size < 2:
            raise MeasureError(f"{net} rises fewer than twice after {start * 1e9:.2f} ns")
        rates[net] = (edges.size - 1) / (edges[-1] - edges[0]) / 1e6
    return rates


def model_placement(params, lane_port, plain_port):
    """Sampling phase of the model link on the lane's channel, the cursors there, and the echo alone.

    The phase is the link's (best_phase of the even pulse at the bring-up code). The echo is the
    pulse of the lane's channel less that of the same channel with its echo connectors as line
    (plain_port), both at that phase.
    """
    from model import model_bench

    phase, pair = model_bench.cursor_pair(params, params.bring_up_code, lane_port)
    _, plain = model_bench.cursor_pair(params, params.bring_up_code, plain_port, phase)
    return phase, pair[0], pair[0] - plain[0]


# MAIN
def main(argv=None):
    parser = deck.bench_parser()
    parser.add_argument("--codes-only", action="store_true",
                        help="stop after the training, the placement and the model's eye")
    parser.add_argument("--stand-ins", action="store_true",
                        help="the cells are behavioural stand-ins, so the operating points are not checked")
    args = parser.parse_args(argv)
    levels = [str(ROOT / "spice" / "rx_half.spice"), str(ROOT / "spice" / "rx_lane.spice"), str(CHANNEL)]
    setup = deck.bench_setup(parser, args, levels)
    failures = []
    deck.CHECK_POINTS = not args.stand_ins
    if args.stand_ins:
        print("operating points not checked: behavioural stand-ins", file=sys.stderr)

    # parameter set
    from model import eye as model_eye
    from model import model_bench
    from model import pulse as model_pulse

    channels = setup.folder / "channels"
    nominal = model_bench.nominal_port(channels)
    ports = model_bench.channel_ports(channels, (model_bench.BUDGET_PLACEMENT,))
    params, _ = model_bench.corner_params(setup, args.corner, args.temp, nominal, ports)
    params.generator = f"lane/lane_bench.py at {args.corner}"
    params_path = setup.folder / "model_params.json"
    params.save(params_path)
    delay = params.sampling_delay
    print(f"sampling_delay_ps = {delay * 1e12:.1f}")
    print(f"clock_lead_ps = {params.clock_lead * 1e12:.1f}")
    print(f"slicer_offset_mv = {params.offsets['e_x'] * 1e3:.2f}")
    print(f"threshold_lsb_mv = {params.threshold_lsb['e_x'] * 1e3:.3f}")
    print(f"data_slicer_offset_mv = {params.offsets['e_a'] * 1e3:.2f}")
    print(f"data_threshold_lsb_mv = {params.threshold_lsb['e_a'] * 1e3:.3f}")
    print(f"h2_lsb_mv = {params.h2_lsb * 1e3:.3f}")
    print(f"slide_lsb_mv = {params.slide_lsb * 1e3:.3f}")
    print(f"summer_common_v = {params.summer_common:.3f}")
    print(f"bring_up_code = {params.bring_up_code}")

    # training
    echo_ui = training_echo()
    result = train_lane(params_path, params.bring_up_code, echo_ui, setup.folder / "train")
    codes = result["codes"]
    carries_h1 = check_trained_codes(codes, result["registers"])
    state = result["state"]
    tap_on = sliding_tap_on(result)
    print(f"train_state = {STATES.index(state) if state in STATES else -1}")
    print(f"train_cause = {result['cause']}")
    print(f"train_ui = {result['ui']}")
    print(f"sliding_tap_on = {int(tap_on)}")
    where = f"echo at {echo_ui} UI" if isinstance(echo_ui, int) else f"echo of the {echo_ui} channel"
    print(f"training ended in {state} (cause {result['cause']}) after {result['ui']} UI, {where}, "
          f"sliding tap {'placed' if tap_on else 'off'}", file=sys.stderr)
    if state != "LOCKED":
        print("the lane runs on the codes of a training that did not lock", file=sys.stderr)
        failures.append(f"training ended in {state} (cause {result['cause']}), not LOCKED")
    for name in ("ctle_code", "h2_code", "hs_code", "hs_pos", *THRESHOLDS):
        print(f"{name} = {codes[name]}")

    # placement and phase
    lane_port = model_pulse.channel_port(CHANNEL.read_text(), channels)
    phase, cursors, echo = model_placement(params, lane_port, ports[None])
    first = -model_pulse.PRECURSORS
    placed, sign = params.position_map[codes["hs_pos"]]
    cursor = model_bench.model_link.echo_cursor_of(echo, first)
    print(f"sample_phase_ps = {phase * 1e12:.1f}")
    print(f"main_cursor_mv = {cursors[-first] * 1e3:.2f}")
    print(f"h1_mv = {cursors[1 - first] * 1e3:.2f}")
    print(f"slide_position = {placed}")
    print(f"echo_cursor = {cursor}")
    print(f"tap_position_error = {abs(placed - cursor)}")
    if STRETCH:
        print(f"ui_ps = {UI * 1e12:.1f}")
        print(f"echo_lobe_ui = {echo_lobe_ui(channels):.3f}")

    # model eye on the lane's bits and codes, at the effective sampling instants
    sequence = prbs.prbs7(SETTLE_BITS + COMPARED_BITS + TAIL_BITS)
    launch = driver.pattern_start(LEAD_IN)
    even_sample = launch + phase
    compared = np.arange(SETTLE_BITS, SETTLE_BITS + COMPARED_BITS)
    instants = even_sample + compared * UI
    lane_levels_v = lane_levels(params, codes)
    eye_codes = dict(codes, h1=lane_levels_v["h1"])
    at_sampling = model_eye.lane_eye(params_path, eye_codes, sequence, launch, instants, compared, lane_port)
    print(f"model_eye_sampling_mv = {at_sampling * 1e3:.2f}")
    info = {"params": str(params_path), "train_state": state, "train_cause": result["cause"],
            "train_ui": result["ui"], "echo_ui": echo_ui, "codes": codes, "registers": result["registers"],
            "a_b_carry_h1": carries_h1, "levels_v": lane_levels_v, "phase_s": phase, "placed_cursor": placed,
            "placed_sign": sign, "echo_cursor": cursor,
            "cursors_mv": dict(zip(range(first, first + len(cursors)), (cursors * 1e3).tolist())),
            "echo_mv": dict(zip(range(first, first + len(echo)), (echo * 1e3).tolist())),
            "compared_instants": [instants[0], instants[-1]], "model_eye_sampling_mv": at_sampling * 1e3}
    (setup.folder / "codes.json").write_text(json.dumps(info, indent=1))
    if args.codes_only:
        return report(failures)

    # lane
    sent, lane_sample, wave = lane_run(setup, codes, delay, phase)
    if list(sent) != list(sequence) or abs(lane_sample - even_sample) > 1e-15:
        raise MeasureError("the lane ran other bits or instants than the model's eye")
    print(f"op_bias_v = {wave['v(xlane.vbn)'][0]:.3f}")
    print(f"op_supply_ma = {-wave['i(vdd)'][0] * 1e3:.2f}")
    figures, edges = lane_figures(setup, lane_levels_v, sequence, even_sample, delay, wave)
    if "rst_n" in lane_ports():
        figures.update(reset_figures(setup, wave, reset_release(even_sample - delay)))
        failures += reset_faults(figures)
    if not STRETCH:
        figures.update(whole_ip_energy(figures["energy_pj_per_bit"], args.corner))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    if abs(figures["pad_mean_mv"]) > 10:
        failures.append(f"mean pad differential {figures['pad_mean_mv']:.1f} mV exceeds 10 mV")
    if STRETCH:
        for net, mhz in divider_clocks(setup, wave, even_sample).items():
            print(f"{net}_mhz = {mhz:.1f}")

    # model eye at the lane's slicer clock edges
    model = model_eye.lane_eye(params_path, eye_codes, sequence, launch, edges, compared, lane_port)
    print(f"model_eye_mv = {model * 1e3:.2f}")
    info.update(slicer_clock_edges_s=edges.tolist(), model_eye_mv=model * 1e3)
    (setup.folder / "codes.json").write_text(json.dumps(info, indent=1))
    try:
        print(f"model_eye_error_pct = {eye_error_pct(model * 1e3, figures['eye_height_mv']):.2f}")
    except MeasureError as error:
        failures.append(f"model eye error: {error}")
    return report(failures)


def whole_ip_energy(lane_pj_per_bit, corner, record=flow_bench.RECORD, digest=None):
    """Energy per bit of the analog lane plus the routed logic, in mission mode and in training,
    from the logic's power that make flow recorded with simulated activity. Empty at a corner
    that the flow has no Liberty for."""
    logic = LOGIC_CORNERS.get(corner)
    if logic is None:
        return {}
    try:
        values = flow_bench.read_record(record, flow_bench.inputs_digest() if digest is None else digest)
    except flow_bench.ReportError as error:
        raise MeasureError(f"no logic power for the whole IP: {error}") from error
    return {f"ip_energy_{mode}_pj_per_bit": lane_pj_per_bit + float(values[f"power_{mode}_{logic}_mw"]) * UI * 1e9
            for mode in LOGIC_MODES}


def report(failures):
    # At the stretch rate a missed check is part of the result, so only a failed simulation or
    # measurement stops the bench there.
    for failure in failures:
        print(f"lane bench {'at the stretch rate missed' if STRETCH else 'failed'}: {failure}", file=sys.stderr)
    return 1 if failures and not STRETCH else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError, ValueError) as error:
        # ValueError covers the model's ParamsError and PulseError
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
