import numpy as np

from model import params as model_params  # also puts benches/ and channel/ on the path
import deck
import measure
from deck import CLOCK, IREF, STEP, UI, code_source, deck_head, printed, run_ngspice
from measure import MeasureError


SOURCE_OHMS = 50         # each leg of the channel's 100 ohm differential impedance
COUPLING = "100n"
HISTORY = (3, 4, 5, 6, 7, 8)
RUN = "run\nrusage time"  # the log then holds the time of the analysis
THRESHOLD_CODE = 100


# TAP STEPS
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
                        f"print v(vbn)\nprint -i(vdd)")
    text = deck_head(setup, "tap steps") + "\n".join(lines) + "\n"
    text += ".control\nset num_threads=1\n" + "\n".join(runs) + "\n.endc\n.end\n"
    output = run_ngspice(setup.folder, "taps", text)
    values = printed(output, "v(op)-v(on)", 4)
    commons = printed(output, "(v(op)+v(on))/2", 4)
    inputs = printed(output, "(v(cp)+v(cn))/2", 4)
    bias = printed(output, "v(vbn)", 4)
    supplies = printed(output, "-i(vdd)", 4)
    for point in zip(bias, commons, supplies):
        deck.check_operating_point("taps", point[0], point[1:2], point[2])
    h2 = (values[1] - values[0]) / 62
    slide = (values[3] - values[2]) / 62
    if h2 <= 0 or slide <= 0:
        raise MeasureError(f"a tap DAC has the wrong sign: h2 {h2:g}, sliding {slide:g}")
    return h2, slide, float(np.mean(commons)), float(np.mean(inputs))



# SLICER BLOCKS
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


def threshold_voltages(setup, code):
    """Differential thdac output at +code and -code, which centres the trip-point ramps."""
    vdd = setup.vdd
    lines = [f"vdd vdd 0 {vdd}", f"vref vref 0 {vdd}", f"iiref vref iref {IREF}", "xbias iref vbn vdd 0 bias"]
    for index, value in enumerate((code, -code)):
        for k, bit in enumerate(measure.twos_complement(value, 9)):
            lines.append(code_source(f"b{index}_{k}", bit, vdd))
        lines.append(f"xth{index} {' '.join(f'b{index}_{k}' for k in range(9))} thp{index} thn{index} vbn vdd 0 thdac")
    text = deck_head(setup, "threshold voltages") + "\n".join(lines) + "\n"
    text += ".control\nset num_threads=1\nop\nprint v(thp0)-v(thn0) v(thp1)-v(thn1)\nprint v(vbn)\n.endc\n.end\n"
    output = run_ngspice(setup.folder, "thresholds", text)
    deck.check_operating_point("thresholds", printed(output, "v(vbn)", 1)[0])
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
        waves = [deck.differential_steps(setup.common, levels, times)]
    ramps = []
    for low, high in spans:
        ramp = np.linspace(low, high, count)
        times = [0.0] + [edge - CLOCK / 2 + 100e-12 for edge in edges]
        waves.append(deck.differential_steps(setup.common, [low - below] + list(ramp), times))
        ramps.append(ramp)
    stop = first + count * CLOCK
    text = deck_head(setup, "slicer blocks") + slicer_fixture(setup, waves, [0, code, -code]) + "\n"
    text += ".options klu\n" + deck.clock_source("ck", first - 2 * CLOCK, setup.vdd) + "\n"
    probes = ["v(q0)", "v(q1)", "v(q2)", "v(vbn)", "i(vdd)"]
    text += f".tran {STEP:g} {stop:.6e}\n" + deck.control("run", probes, f"{name}.txt")
    run_ngspice(setup.folder, name, text)
    wave = measure.read_wrdata(setup.folder / f"{name}.txt", probes)
    deck.check_operating_point("slicers", wave["v(vbn)"][0], supply=-wave["i(vdd)"][0])
    instants = edges + 0.55 * CLOCK
    decisions = [measure.logic_levels(measure.sample(wave["time"], wave[f"v(q{index})"], instants), setup.vdd)
                 for index in range(3)]

    delay = measure.switch_point(decisions[0], offsets, 1) if scan else None
    trips = [measure.switch_point(bits, ramp, 0) for bits, ramp in zip(decisions[1:], ramps)]
    return delay, trips


def slicer_blocks(setup, volts, code=THRESHOLD_CODE, count=40):
    """Sampling delay, input offset and threshold LSB of a slicer behind its clock buffer.

    volts holds the DAC outputs at threshold codes +code and -code (threshold_voltages). The
    ramps run from a fifth to 1.6 times these in steps of about 8 mV. A finer second ramp was
    dropped, because these slicers trip up to about 15 mV later after a long run of large
    overdrive than after small steps, which the fine ramp then missed.
    """
    spans = [tuple(sorted((0.2 * value - 0.05 * np.sign(value), 1.6 * value + 0.05 * np.sign(value))))
             for value in volts]
    delay, trips = slicer_run(setup, "slicers", True, spans, code, count, 0.1)
    return delay, (trips[0] + trips[1]) / 2, (trips[0] - trips[1]) / (2 * code)

# FRONT END
def summers_with_slicers():
    """Both summers on cp/cn with taps off, each loaded by its three slicers and their thdacs at code 0."""
    lines = []
    for half in ("even", "odd"):
        lines.append(f"x{half}_sum cp cn {half}_p {half}_n lo lo lo lo lo lo lo lo lo lo lo lo lo lo vbn vdd 0 summer")
        # route to the slicers, as in rx_half
        lines += [f"cw_{half}_p {half}_p 0 10f", f"cw_{half}_n {half}_n 0 10f"]
        for slicer in "abx":
            zeros = " ".join(["lo"] * 9)
            lines.append(f"x{half}_th{slicer} {zeros} {half}_t{slicer}p {half}_t{slicer}n vbn vdd 0 thdac")
            lines.append(f"x{half}_sl{slicer} {half}_p {half}_n {half}_t{slicer}p {half}_t{slicer}n ck "
                         f"{half}_q{slicer} {half}_qb{slicer} vdd 0 slicer")
    return lines


def front_end_deck(setup):
    """Pads, rx_term, CTLE and both summers loaded by their slicers and thdacs, from 100 ohm differential.

    The AC source drives 1 V differential behind 2 x 50 ohm and the coupling capacitors, so the pads
    keep the termination's own common mode.
    """
    vdd = setup.vdd
    lines = ["* SUPPLY AND BIAS", f"vdd vdd 0 {vdd}", f"vref vref 0 {vdd}", f"iiref vref iref {IREF}",
             "xbias iref vbn vdd 0 bias", "",
             "* PORT",
             "v_srcp srcp 0 dc 0 ac 0.5", "v_srcn srcn 0 dc 0 ac 0.5 180",
             f"r_srcp srcp drvp {SOURCE_OHMS}", f"r_srcn srcn drvn {SOURCE_OHMS}",
             f"c_drvp drvp inp {COUPLING}", f"c_drvn drvn inn {COUPLING}", "",
             "* FRONT END",
             "xpadp inp vdd 0 rx_pad", "xpadn inn vdd 0 rx_pad", "xterm inp inn vdd 0 rx_term",
             "xctle inp inn cp cn c0 c1 c2 lo vbn vdd 0 ctle",
             code_source("c0", 0, vdd), code_source("c1", 0, vdd), code_source("c2", 0, vdd),
             "v_lo lo_src 0 0", f"r_lo lo_src lo {deck.CODE_OHMS}",
             "v_ck ck_src 0 0", f"r_ck ck_src ck {deck.CLOCK_OHMS}", ""]
    return "\n".join(lines + summers_with_slicers()) + "\n"


def front_end_response(setup, noise=True):
    """Transfer from the pad differential to each summer output, and the pads' input impedance, per code.

    Returns (frequencies, {"even": {code: H}, "odd": ...}, {code: Zin}, {code: noise rms}, operating points).
    """
    frequencies = model_params.grid()
    count = len(frequencies) - 1
    vectors = ["v(inp)", "v(inn)", "v(drvp)", "v(drvn)", "v(even_p)", "v(even_n)", "v(odd_p)", "v(odd_n)"]
    runs = []
    for code in model_params.CODES:
        alters = "\n".join(f"alter v_c{k} dc = {setup.vdd if (code >> k) & 1 else 0}" for k in range(3))
        runs.append(
            f"{alters}\nop\nprint v(vbn) (v(even_p)+v(even_n))/2 (v(odd_p)+v(odd_n))/2 i(vdd)\n"
            f"ac lin 1 {model_params.LOW_HZ:g} {model_params.LOW_HZ:g}\nwrdata fe_low{code}.txt {' '.join(vectors)}\n"
            f"ac lin {count} {model_params.STEP_HZ:g} {model_params.TOP_HZ:g}\nwrdata fe{code}.txt {' '.join(vectors)}")
        if noise:
            runs.append(f"noise v(even_p,even_n) v_srcp dec 20 {model_params.LOW_HZ:g} {model_params.NOISE_TOP_HZ:g}\n"
                        "print onoise_total")
    text = deck_head(setup, "front end response") + front_end_deck(setup)
    text += ".options gminsteps=0\n"
    text += ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
    text += "\n".join(runs) + "\nrusage time\n.endc\n.end\n"
    output = run_ngspice(setup.folder, "front_end", text)

    points = [line.split("=")[1] for line in output.splitlines() if line.strip().startswith("v(vbn) =")]
    summers = [float(line.split("=")[1]) for line in output.splitlines()
               if line.strip().startswith("(v(even_p)+v(even_n))/2 =")]
    currents = [float(line.split("=")[1]) for line in output.splitlines() if line.strip().startswith("i(vdd) =")]
    noises = [float(line.split("=")[1]) for line in output.splitlines() if line.strip().startswith("onoise_total =")]
    if len(points) != 8 or len(summers) != 8 or len(currents) != 8 or (noise and len(noises) != 8):
        raise MeasureError(f"front end: {len(points)} operating points and {len(noises)} noise runs instead of 8")
    bias = [float(value) for value in points]

    transfer = {"even": {}, "odd": {}}
    impedance = {}
    for code in model_params.CODES:
        columns = [read_complex(setup.folder / f"fe_low{code}.txt", vectors),
                   read_complex(setup.folder / f"fe{code}.txt", vectors)]
        wave = {name: np.concatenate([c[name] for c in columns]) for name in vectors}
        freq = np.concatenate([c["frequency"] for c in columns])
        if not np.allclose(freq, frequencies, rtol=1e-6):
            raise MeasureError("front end: the AC grid is not the expected one")
        pads = wave["v(inp)"] - wave["v(inn)"]
        current = ((0.5 - wave["v(drvp)"]) - (-0.5 - wave["v(drvn)"])) / SOURCE_OHMS / 2
        impedance[code] = pads / current
        for half in ("even", "odd"):
            transfer[half][code] = (wave[f"v({half}_p)"] - wave[f"v({half}_n)"]) / pads
    return frequencies, transfer, impedance, dict(zip(model_params.CODES, noises or [0.0] * 8)), {
        "vbn": bias, "summer_common": summers, "supply_current": [-value for value in currents]}


def read_complex(path, names):
    """An ngspice wrdata file of complex vectors: frequency, then real and imaginary of each."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    # ngspice names each complex vector twice, once for its real and once for its imaginary column
    names_found = header[1::2]
    if not header or header[0] != "frequency" or header[2::2] != names_found or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1]} columns for the header {header}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")
    columns = {"frequency": data[:, 0]}
    for index, name in enumerate(names_found):
        columns[name.lower()] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return columns


# POSITION MAP
def position_map(setup, common):
    """Which slide_mux input moves the summer output at each hs_pos, and with which sign.

    The summer sits at sliding code +31 with its inputs at the CTLE's common mode. For each
    position every history input is raised alone from an all-low pattern. The input whose step
    moves the output by most of the full scale is the one selected; a positive code must move
    the output down when its history bit is 1 (the DAC subtracts code x LSB x d).
    """
    vdd = setup.vdd
    lines = [f"vdd vdd 0 {vdd}", f"vref vref 0 {vdd}", f"iiref vref iref {IREF}", "xbias iref vbn vdd 0 bias",
             f"v_inp inp 0 {common}", f"v_inn inn 0 {common}",
             "xsum inp inn op on lo hsd lo lo lo lo lo lo lo hi hi hi hi hi vbn vdd 0 summer",
             f"v_hi hi 0 {vdd}", "v_lo lo 0 0",
             "xmux d3 d4 d5 d6 d7 d8 s0 s1 s2 hsd vdd 0 slide_mux",
             "cl_p op 0 45f", "cl_n on 0 45f"]
    lines += [code_source(f"d{k}", 0, vdd) for k in HISTORY]
    lines += [code_source(f"s{k}", 0, vdd) for k in range(3)]
    runs = []
    for position in range(6):
        selects = "\n".join(f"alter v_s{k} dc = {vdd if (position >> k) & 1 else 0}" for k in range(3))
        runs.append(selects)
        for raised in (None,) + HISTORY:
            pattern = "\n".join(f"alter v_d{k} dc = {vdd if k == raised else 0}" for k in HISTORY)
            runs.append(f"{pattern}\nop\nprint v(op)-v(on)\nprint v(vbn)")
    text = deck_head(setup, "position map") + "\n".join(lines) + "\n.options gminsteps=0\n"
    text += ".control\nset num_threads=1\n" + "\n".join(runs) + "\n.endc\n.end\n"
    output = run_ngspice(setup.folder, "positions", text)
    values = printed(output, "v(op)-v(on)", 6 * (1 + len(HISTORY)))
    bias = printed(output, "v(vbn)", 6 * (1 + len(HISTORY)))
    if not all(0.7 < value < 1.2 for value in bias):
        raise MeasureError(f"position map: false operating point, vbn {min(bias):.3f} to {max(bias):.3f} V")
    return decode_positions(np.reshape(values, (6, 1 + len(HISTORY))))


def decode_positions(table):
    """[cursor, sign] for each position from rows of (all low, each history input raised alone).

    A raised input moves the output by twice the full scale when it is the selected one, so the
    largest step of a row must be at least ten times the next.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 1 + len(HISTORY) or table.shape[0] != 6:
        raise MeasureError(f"position map: {table.shape} operating points")
    result = []
    for position, row in enumerate(table):
        steps = row[1:] - row[0]
        order = np.argsort(-np.abs(steps))
        if abs(steps[order[0]]) < 10 * abs(steps[order[1]]) or abs(steps[order[0]]) < 1e-3:
            raise MeasureError(f"position {position}: no single history input moves the summer "
                               f"({', '.join(f'{1e3 * s:.2f}' for s in steps)} mV)")
        # a 1 on the selected input pulls the output down for a positive code
        result.append([HISTORY[order[0]], 1 if steps[order[0]] < 0 else -1])
    return result



# SLICER MEMORY AND RESOLVING TIME
MEMORY_BLOCK = 24        # cycles of one history, as in the thdac's memory figure
MEMORY_LEVEL = 0.150


def slicer_memory(setup):
    """Threshold memory at the thdac output, its time constant, and the resolving time.

    Slicer 0 sees one block of +150 mV and one of -150 mV, and its thp - thn is read at every
    clock edge. Slicer 1 sees +-5 mV flipping every cycle, and the clock-to-q time of each flip is
    its resolving time.
    """
    count = 2 * MEMORY_BLOCK
    first = 2e-9 + 2 * CLOCK
    edges = first + CLOCK * np.arange(count)
    changes = [0.0] + [edge - CLOCK / 2 + 100e-12 for edge in edges]
    blocks = [MEMORY_LEVEL if index < MEMORY_BLOCK else -MEMORY_LEVEL for index in range(count)]
    flips = [0.005 if index % 2 == 0 else -0.005 for index in range(count)]
    waves = [deck.differential_steps(setup.common, [0.0] + blocks, changes),
             deck.differential_steps(setup.common, [-0.005] + flips, changes),
             (f"0 {setup.common - 0.01}", f"0 {setup.common + 0.01}")]
    stop = first + count * CLOCK
    text = deck_head(setup, "slicer memory") + slicer_fixture(setup, waves, [0, 0, 0]) + "\n"
    text += ".options gminsteps=0\n" + deck.clock_source("ck", first - 2 * CLOCK, setup.vdd) + "\n"
    probes = ["v(thp0)", "v(thn0)", "v(q1)", "v(k)", "v(vbn)"]
    text += f".tran {STEP:g} {stop:.6e}\n" + deck.control(RUN, probes, "memory.txt")
    run_ngspice(setup.folder, "memory", text)
    wave = measure.read_wrdata(setup.folder / "memory.txt", probes)
    if not 0.7 < wave["v(vbn)"][0] < 1.2:
        raise MeasureError(f"slicer memory: false operating point, vbn {wave['v(vbn)'][0]:.3f} V")
    quiet = float(measure.sample(wave["time"], wave["v(thp0)"] - wave["v(thn0)"], [first - CLOCK])[0])
    threshold = measure.sample(wave["time"], wave["v(thp0)"] - wave["v(thn0)"], edges) - quiet
    memory, tau = memory_figures(threshold, MEMORY_BLOCK, CLOCK)

    clock = measure.rising_edges(wave["time"], wave["v(k)"], setup.vdd / 2)
    rises = measure.rising_edges(wave["time"], wave["v(q1)"], setup.vdd / 2)
    falls = measure.rising_edges(wave["time"], -wave["v(q1)"], -setup.vdd / 2)
    delays = [crossing - clock[clock < crossing][-1] for crossing in np.concatenate((rises, falls))
              if np.any(clock < crossing) and crossing > edges[2]]
    if len(delays) < count // 2:
        raise MeasureError(f"slicer memory: q flipped {len(delays)} times in {count} cycles of +-5 mV")
    return memory, tau, float(max(delays))


def memory_figures(threshold, block, period, tail=4):
    """Threshold memory after a block of each history, and the time constant of its approach.

    threshold holds thp - thn less its quiet value at each clock edge: one block of + history,
    then one of - history. The memory is the mean of the last tail edges of the + block less
    that of the - block. The time constant comes from one least-squares fit of both blocks to
    v[k+1] = r v[k] + (1 - r) s, with s the settled shift of the block's history. When the
    memory is lost in the kickback's scatter the fit finds no decay, or one faster than two
    cycles, and the time constant is taken as one block instead.
    """
    threshold = np.asarray(threshold, dtype=float)
    if threshold.size != 2 * block or block <= tail:
        raise MeasureError(f"the memory run needs {2 * block} edges, not {threshold.size}")
    memory = float(threshold[block - tail:block].mean() - threshold[-tail:].mean())
    plus = np.arange(1, 2 * block) < block
    regressors = np.column_stack((threshold[:-1], plus, ~plus)).astype(float)
    (ratio, _, _), *_ = np.linalg.lstsq(regressors, threshold[1:], rcond=None)
    tau = float(-period / np.log(ratio)) if 0 < ratio < 1 else 0.0
    if not 2 * period <= tau <= 100 * block * period:
        tau = block * period
    return memory, tau


# ERROR SLICERS BEHIND THE SUMMER
# Each rx_half copy has its own clock buffer loaded by the even chain's ten flops, as k0 is in the lane.
ERROR_CODES = (60, 140)  # around the levels that the RTL trains, about 90 to 130 codes
DATA_CODE = 4            # A at +4 and B at -4, about h1 at tt
# A previous 0 or 1 has the test bit's own size and the opposite or the same sign, as a
# lane's zero and one have about the size of the level that its error slicer tracks.
HISTORIES = (-1, 1)
SUMMER_GAIN = 1.3        # first guess for the test levels only
SEARCH_SPAN = (0.8, 3.0)  # tests at the summer output, in thdac outputs at the error code
SEARCH_STEPS = 85        # trip resolution of span / 85, about 1.8 mV at the summer input at code 60
SEARCH_PASSES = (6, 4, 3)  # tests of each history in each halves run, which close 85 steps to one
HALVES_LEAD = 0.25e-9    # the halves decks start at their operating point, so the clock starts early
# The summer input moves between bits on a ramp of 0.8 UI centred on the bit boundary. After a 0
# the summer output then still rises at the slicer clock edge, by about a thousandth of the step
# per ps as the model's 0 to 1 step does in the lane at tt, and after a 1 it is flat.
BIT_RAMP = 0.8


def halves_deck(setup, inputs):
    """Two rx_half copies, each on its own summer input wave, error slicers at ERROR_CODES."""
    vdd = setup.vdd
    lines = [f"vdd vdd 0 {vdd}", f"vref vref 0 {vdd}", f"iiref vref iref {IREF}", "xbias iref vbn vdd 0 bias",
             "v_lo lo 0 0"]
    for half, (wave, code) in enumerate(zip(inputs, ERROR_CODES)):
        lines += [f"v_ip{half} ip{half} 0 pwl({wave[0]})", f"v_in{half} in{half} 0 pwl({wave[1]})",
                  f"xck{half} ck k{half} vdd 0 clkbuf"]
        ports = []
        for slicer, value in (("a", DATA_CODE), ("b", -DATA_CODE), ("x", code)):
            for k, bit in enumerate(measure.twos_complement(value, 9)):
                lines.append(code_source(f"t{half}{slicer}{k}", bit, vdd))
                ports.append(f"t{half}{slicer}{k}")
        taps = " ".join(["lo"] * 14)  # h2_d, hs_d and both tap codes at zero
        lines.append(f"xhalf{half} ip{half} in{half} k{half} lo {taps} {' '.join(ports)} lo lo dec{half} err{half} "
                     f"vbn vdd 0 rx_half")
        lines += [f"xf{half}_{k} lo k{half} f{half}_{k} vdd 0 dff" for k in range(10)]
    text = deck_head(setup, "slicers behind the summer", deck.ROOT / "spice" / "rx_half.spice")
    text += ".options klu\n"
    text += "\n".join(lines) + "\n" + deck.clock_source("ck", HALVES_LEAD, vdd) + "\n"
    return text


def bit_steps(tests, edges, delay):
    """Summer input levels and the centres of their ramps: a previous bit, then a test bit, each clock cycle.

    tests holds (previous, level) per clock edge. The test bit's UI ends half a UI after the
    sampling instant (the clock pin's edge plus delay), and the previous bit holds the UI before
    it, as the other half's bit does in the lane. The run starts at the first previous bit.
    """
    if len(tests) != len(edges) or not len(tests):
        raise MeasureError(f"{len(tests)} tests for {len(edges)} clock edges")
    levels, times = [tests[0][0]], [0.0]
    for (previous, level), edge in zip(tests, edges):
        boundary = edge + delay - UI / 2
        levels += [previous, level]
        times += [boundary - UI, boundary]
    if times[1] - BIT_RAMP * UI / 2 <= 0:
        raise MeasureError("the first bit's ramp starts before the run")
    return levels, times


def halves_run(setup, name, tests, delay):
    """Summer output at each test's slicer clock edge and the error slicer's decision, for each half.

    tests[half] holds (previous, level) pairs of summer input levels, one test per clock cycle.
    """
    count = len(tests[0])
    if any(len(pairs) != count for pairs in tests):
        raise MeasureError("both halves need as many tests")
    first = HALVES_LEAD + 2 * CLOCK
    edges = first + CLOCK * np.arange(count)
    inputs = []
    for pairs in tests:
        levels, times = bit_steps(pairs, edges, delay)
        inputs.append(deck.differential_steps(setup.ctle_common, levels, times, BIT_RAMP * UI))
    probes = ["v(k0)", "v(k1)", "v(err0)", "v(err1)", "v(xhalf0.sump)", "v(xhalf0.sumn)", "v(xhalf1.sump)",
              "v(xhalf1.sumn)", "v(vbn)", "i(vdd)"]
    stop = first + count * CLOCK
    text = halves_deck(setup, inputs) + f".tran {STEP:g} {stop:.6e}\n"
    text += deck.control(RUN, probes, f"{name}.txt")
    run_ngspice(setup.folder, name, text)
    wave = measure.read_wrdata(setup.folder / f"{name}.txt", probes)
    commons = [(wave[f"v(xhalf{half}.sump)"][0] + wave[f"v(xhalf{half}.sumn)"][0]) / 2 for half in (0, 1)]
    deck.check_operating_point("halves", wave["v(vbn)"][0], commons, -wave["i(vdd)"][0])
    time, results = wave["time"], []
    for half in (0, 1):
        clock = measure.rising_edges(time, wave[f"v(k{half})"], setup.vdd / 2)
        at = measure.edges_after(clock, edges, UI)
        summer = measure.sample(time, wave[f"v(xhalf{half}.sump)"] - wave[f"v(xhalf{half}.sumn)"], at)
        decisions = measure.logic_levels(
            measure.sample(time, wave[f"v(err{half})"], edges + 0.55 * CLOCK), setup.vdd)
        results.append((summer, decisions))
    return results


def trip_search(run, halves, steps=SEARCH_STEPS, passes=SEARCH_PASSES):
    """Trip of each half on a grid of steps + 1 test levels, as the summer output midway between the
    two adjacent grid points around it.

    run takes one list of grid indices per half, all of one length and rising, and returns
    (summer outputs, decisions) per half. The first pass spans the whole grid and must find a 0 at
    its bottom and a 1 at its top. Every later pass tests points inside the bracket left by the
    passes before. A half with fewer points repeats its top, and those repeats are not read.
    """
    brackets = [(0, steps)] * halves
    summers = [{} for _ in range(halves)]
    for number, count in enumerate(passes):
        tests = []
        for low, high in brackets:
            if number == 0:
                points = np.linspace(low, high, count)
            else:
                points = np.linspace(low, high, count + 2)[1:-1]
            tests.append(sorted({int(round(point)) for point in points} - ({low, high} if number else set())))
        length = max(len(points) for points in tests)
        if length == 0:
            break
        padded = [points + [high] * (length - len(points)) for points, (_, high) in zip(tests, brackets)]
        for half, (points, (summer, decisions)) in enumerate(zip(tests, run(padded))):
            if len(decisions) != length or len(summer) != length:
                raise MeasureError(f"pass {number + 1}: {len(decisions)} decisions for {length} tests")
            decisions = [int(bit) for bit in decisions[:len(points)]]
            if decisions != sorted(decisions):
                raise MeasureError(f"pass {number + 1}, half {half}: the trip is not monotonic: "
                                   f"{''.join(map(str, decisions))}")
            if number == 0 and (decisions[0] != 0 or decisions[-1] != 1):
                raise MeasureError(f"half {half}: no trip within the span ({''.join(map(str, decisions))})")
            summers[half].update(zip(points, summer))
            low, high = brackets[half]
            brackets[half] = (max([low] + [p for p, bit in zip(points, decisions) if bit == 0]),
                              min([high] + [p for p, bit in zip(points, decisions) if bit == 1]))
    trips = []
    for half, (low, high) in enumerate(brackets):
        if high - low != 1:
            raise MeasureError(f"half {half}: the search left a bracket of {high - low} steps")
        trips.append(float((summers[half][low] + summers[half][high]) / 2))
    return trips


def trip_line(codes, trips):
    """Threshold LSB and offset from the trips at two error codes: a trip is code x LSB + offset."""
    (low, high), (first, second) = codes, trips
    if low == high:
        raise MeasureError("the trip line needs two different codes")
    lsb = (second - first) / (high - low)
    if not lsb > 0:
        raise MeasureError(f"the trip falls as the code rises ({first * 1e3:.1f} mV at {low}, "
                           f"{second * 1e3:.1f} mV at {high})")
    return lsb, first - low * lsb


def error_slicer_lines(setup, dac_lsb, delay):
    """LSB and offset of the error slicer after a previous 0, and the line of its trip after a 1 less that after a 0.

    Both are referred to the summer output at the slicer clock edge. The three slicers of a half
    share the summer output as in the lane, so their kickback is in the trip. Each copy tests both
    histories on alternate clock cycles, so one search of four trips (each code after a 0 and
    after a 1) takes three short halves runs. Returns the LSB and offset after a 0, the shift at
    code 0 and its change per code, and the shifts at ERROR_CODES.
    """
    scales = [code * dac_lsb / SUMMER_GAIN for code in ERROR_CODES]
    low, high = SEARCH_SPAN
    runs = iter(range(1, len(SEARCH_PASSES) + 1))

    def run(indices):
        tests = []
        for half, scale in enumerate(scales):
            levels = [[(low + (high - low) * index / SEARCH_STEPS) * scale for index in indices[2 * half + k]]
                      for k in range(len(HISTORIES))]
            tests.append([(sign * level, level) for pair in zip(*levels) for sign, level in zip(HISTORIES, pair)])
        results = []
        for summer, decisions in halves_run(setup, f"halves{next(runs)}", tests, delay):
            results += [(summer[k::2], decisions[k::2]) for k in range(len(HISTORIES))]
        return results

    trips = trip_search(run, len(ERROR_CODES) * len(HISTORIES))
    after_zero, after_one = trips[0::2], trips[1::2]
    lsb, offset = trip_line(ERROR_CODES, after_zero)
    lsb_one, offset_one = trip_line(ERROR_CODES, after_one)
    shifts = [one - zero for zero, one in zip(after_zero, after_one)]
    return lsb, offset, [offset_one - offset, lsb_one - lsb], shifts


# CLOCK LEAD
CLOCK_CYCLES = 4


def clock_lead(setup, delay):
    """Time from the buffered slicer clock edge to the sampling instant, in the error slicers' fixture.

    The error slicers' trips are read where each rx_half copy's buffered clock (k0, k1) rises, which
    trails the clock pin by the buffer's delay under the lane's load. The sampling instant is the
    pin's rise plus the slicer blocks' sampling delay. The first cycle is left out.
    """
    quiet = (f"0 {setup.ctle_common - 0.01}", f"0 {setup.ctle_common + 0.01}")
    stop = HALVES_LEAD + (CLOCK_CYCLES + 1) * CLOCK
    probes = ["v(ck)", "v(k0)", "v(k1)", "v(vbn)"]
    text = halves_deck(setup, [quiet, quiet]) + f".tran {STEP:g} {stop:.6e}\n"
    text += deck.control(RUN, probes, "clock_lead.txt")
    run_ngspice(setup.folder, "clock_lead", text)
    wave = measure.read_wrdata(setup.folder / "clock_lead.txt", probes)
    time = wave["time"]
    pins = measure.rising_edges(time, wave["v(ck)"], setup.vdd / 2)
    pins = pins[pins > HALVES_LEAD + CLOCK / 2]
    if len(pins) < CLOCK_CYCLES - 1:
        raise MeasureError(f"clock lead: {len(pins)} clock pin edges after the first cycle")
    buffered = [measure.edges_after(measure.rising_edges(time, wave[f"v(k{half})"], setup.vdd / 2), pins, UI) - pins
                for half in (0, 1)]
    lead = delay - float(np.mean(buffered))
    if not 0 < lead < delay:
        raise MeasureError(f"clock lead {lead * 1e12:.1f} ps is not between 0 and the sampling delay")
    return lead


# ALL BLOCKS
def measure_corner(setup, corner, temp, noise=True):
    """Every model parameter of one corner from its block simulations."""

    def taps(done):
        h2_lsb, slide_lsb, setup.common, setup.ctle_common = tap_steps(setup)
        return h2_lsb, slide_lsb

    def slicers(done):
        volts = threshold_voltages(setup, THRESHOLD_CODE)
        return (volts, *slicer_blocks(setup, volts))

    def error_slicers(done):
        volts, delay = done["slicers"][:2]
        return error_slicer_lines(setup, (volts[0] - volts[1]) / (2 * THRESHOLD_CODE), delay)

    # Tap steps, slicer blocks and the halves runs depend on each other and take about half the
    # time of all runs, so they come first and the rest fill the other worker.
    done = deck.run_steps([
        deck.Step("taps", taps),
        deck.Step("slicers", slicers, ["taps"]),
        deck.Step("error slicers", error_slicers, ["slicers"]),
        deck.Step("front end", lambda done: front_end_response(setup, noise)),
        deck.Step("clock lead", lambda done: clock_lead(setup, done["slicers"][1]), ["slicers"]),
        deck.Step("positions", lambda done: position_map(setup, setup.ctle_common), ["taps"]),
        deck.Step("memory", lambda done: slicer_memory(setup), ["taps"]),
    ])
    h2_lsb, slide_lsb = done["taps"]
    positions = done["positions"]
    (plus, minus), delay, offset, threshold_lsb = done["slicers"]
    dac_lsb = (plus - minus) / (2 * THRESHOLD_CODE)
    memory, tau, resolve = done["memory"]

    # Refer the memory to the slicer input. The ramps of the slicer blocks come from below, after
    # a run of zeros about as long as the memory's block, so their offset holds the shift of a
    # - history (minus half the memory, which is negative), and that is taken off.
    memory_input = memory * threshold_lsb / dac_lsb
    neutral = offset + memory_input / 2
    # The error slicer's own decisions in the halves runs are about as often 1 as 0, so its trips
    # are taken at neutral history.
    error_lsb, error_offset, shift, _ = done["error slicers"]
    error_memory = memory * error_lsb / dac_lsb
    frequencies, transfer, impedance, noise_rms, points = done["front end"]
    if not all(0.7 < value < 1.2 for value in points["vbn"]) or not all(
            1.0 < value < 1.7 for value in points["summer_common"]):
        raise MeasureError(f"front end: false operating point {points}")

    slicers = model_params.SLICERS
    params = model_params.Params(
        corner=corner, vdd=setup.vdd, temp=temp, ui=model_params.UI,
        frequencies=[float(f) for f in frequencies],
        transfer={half: {str(c): model_params.complex_pairs(transfer[half][c]) for c in model_params.CODES}
                  for half in ("even", "odd")},
        input_impedance={str(c): model_params.complex_pairs(impedance[c]) for c in model_params.CODES},
        noise_rms={str(c): float(noise_rms[c]) for c in model_params.CODES},
        h2_lsb=float(h2_lsb), slide_lsb=float(slide_lsb), position_map=positions,
        threshold_lsb={name: float(error_lsb if name.endswith("x") else threshold_lsb) for name in slicers},
        offsets={name: float(error_offset if name.endswith("x") else neutral) for name in slicers},
        memory={name: float(error_memory if name.endswith("x") else memory_input) for name in slicers},
        history_shift={name: [float(value) for value in shift] for name in model_params.ERROR_SLICERS},
        memory_tau=float(tau), sampling_delay=float(delay), resolve_time=float(resolve),
        summer_common=float(setup.common),
        sources={
            "transfer, input_impedance, noise_rms": "AC and .noise of pads, rx_term, CTLE and both summers loaded "
                                                    "by their slicers and thdacs, 100 ohm source, each code",
            "h2_lsb, slide_lsb": "tap steps (DC, full-scale codes)",
            "position_map": "DC steps of each slide_mux input into a summer at sliding code +31, each hs_pos",
            "threshold_lsb, offsets, sampling_delay": "A and B and the sampling delay: slicer blocks "
                                                      "(clkbuf, three slicers, ramps approached from below); "
                                                      "error slicers: two rx_half copies, trips at codes 60 and "
                                                      "140 after a previous 0, summer output at the slicer "
                                                      "clock edge",
            "history_shift": "the same rx_half copies and runs, line through the trips after a previous 1 at "
                             "codes 60 and 140 less the line after a previous 0",
            "memory, memory_tau, resolve_time": "thp - thn of a slicer after 24 cycles of +150 mV less after "
                                                "24 cycles of -150 mV, scaled to the slicer input; "
                                                "clock to q at +-5 mV",
        })
    params.clock_lead = done["clock lead"]
    params.sources["clock_lead"] = ("the sampling delay less the clock pin to buffered clock delay of the "
                                    "rx_half copies of the error slicers' runs, quiet input")
    params.check("clock lead")
    return params
