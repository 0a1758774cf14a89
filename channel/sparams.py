from pathlib import Path

import numpy as np

from channel.ngspice import SimulationError, run_deck

Z0 = 50.0


def _header(netlist):
    return f"* channel bench\n.include {Path(netlist).resolve()}\n"


def _control(analysis, raw, vectors):
    return (".control\nset num_threads=1\nset filetype=binary\n"
            f"{analysis}\nwrite {raw} {' '.join(vectors)}\n.endc\n.end\n")


# S PARAMETERS
def sdd(netlist, freqs, subckt="channel", workdir=None):
    """Differential S parameters (100 ohm reference) on a linear frequency grid.

    Returns a dict with freq, sdd21, sdd11 (driver end) and sdd22 (receiver end).
    """
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    if freqs[0] <= 0:
        raise ValueError("AC frequencies must be positive")
    if len(freqs) > 1 and not np.allclose(np.diff(freqs), freqs[1] - freqs[0], rtol=1e-9):
        raise ValueError("AC frequencies must form a linear grid")

    # Two copies: one driven from the driver end and one from the receiver end.
    deck = _header(netlist) + f"""
Vfp fsp 0 dc 0 ac 0.5
Vfn fsn 0 dc 0 ac 0.5 180
Rfsp fsp fa_p {Z0}
Rfsn fsn fa_n {Z0}
Xfwd fa_p fa_n fb_p fb_n 0 {subckt}
Rflp fb_p 0 {Z0}
Rfln fb_n 0 {Z0}

Vrp rsp 0 dc 0 ac 0.5
Vrn rsn 0 dc 0 ac 0.5 180
Rrsp rsp rb_p {Z0}
Rrsn rsn rb_n {Z0}
Xrev ra_p ra_n rb_p rb_n 0 {subckt}
Rrlp ra_p 0 {Z0}
Rrln ra_n 0 {Z0}
"""
    deck += _control(f"ac lin {len(freqs)} {freqs[0]:.12g} {freqs[-1]:.12g}", "ac.raw",
                     ["v(fa_p)", "v(fa_n)", "v(fb_p)", "v(fb_n)", "v(rb_p)", "v(rb_n)"])
    (vectors,) = run_deck(deck, ["ac.raw"], workdir, "ac")
    if len(vectors["frequency"]) != len(freqs):
        raise SimulationError(f"AC run returned {len(vectors['frequency'])} of {len(freqs)} points")

    # 1 V differential source, so the incident wave is 0.5 V
    forward_in = vectors["v(fa_p)"] - vectors["v(fa_n)"]
    forward_out = vectors["v(fb_p)"] - vectors["v(fb_n)"]
    reverse_in = vectors["v(rb_p)"] - vectors["v(rb_n)"]
    return {
        "freq": vectors["frequency"].real,
        "sdd21": 2 * forward_out,
        "sdd11": 2 * forward_in - 1,
        "sdd22": 2 * reverse_in - 1,
    }


def sdd21_db(netlist, freq, subckt="channel", workdir=None):
    """SDD21 in dB at one frequency."""
    result = sdd(netlist, [freq], subckt, workdir)
    return 20 * np.log10(abs(result["sdd21"][0]))


# PULSE RESPONSE
def pulse_spectrum(freqs, bit_period=625e-12, edge=100e-12):
    """Spectrum of a 1 V pulse of one bit with linear edges, the rising edge starting at t = 0."""
    freqs = np.asarray(freqs, dtype=float)
    width = bit_period * np.sinc(freqs * bit_period) * np.exp(-1j * np.pi * freqs * bit_period)
    ramp = np.sinc(freqs * edge) * np.exp(-1j * np.pi * freqs * edge)
    return width * ramp


def pulse_from_sdd21(freqs, sdd21, bit_period=625e-12, edge=100e-12, time_step=1e-12):
    """Pulse response from SDD21 on the grid 0, df, 2 df, ... (the first point is DC).

    Returns times and the differential output for a 1 V differential incident pulse.
    The window is 1/df long, so the response must have died out by then. The spectrum is
    padded with zeros above the grid to reach time_step.
    """
    freqs = np.asarray(freqs, dtype=float)
    step = freqs[1] - freqs[0]
    if freqs[0] != 0 or not np.allclose(np.diff(freqs), step, rtol=1e-9):
        raise ValueError("the grid must be 0, df, 2 df, ...")
    spectrum = np.asarray(sdd21, dtype=complex) * pulse_spectrum(freqs, bit_period, edge)
    spectrum[0] = spectrum[0].real
    samples = max(2 * (len(freqs) - 1), int(round(1 / (step * time_step))))
    time_step = 1 / (samples * step)
    response = np.fft.irfft(spectrum, samples) / time_step
    return np.arange(samples) * time_step, response


def pulse_fft(netlist, bit_period=625e-12, edge=100e-12, df=10e6, fmax=10e9,
              subckt="channel", workdir=None):
    """Pulse response from an FFT of the netlist's SDD21.

    DC is taken from a 1 Hz point, which is exact enough because the channel has
    no series capacitor.
    """
    count = int(round(fmax / df))
    grid = df * np.arange(1, count + 1)
    sweep = sdd(netlist, grid, subckt, workdir)
    near_dc = sdd(netlist, [1.0], subckt, workdir)
    freqs = np.concatenate(([0.0], grid))
    sdd21 = np.concatenate(([near_dc["sdd21"][0].real], sweep["sdd21"]))
    return pulse_from_sdd21(freqs, sdd21, bit_period, edge)


def pulse_tran(netlist, bit_period=625e-12, edge=100e-12, stop=30e-9, step=2e-12,
               subckt="channel", workdir=None, load_ohm=Z0, load_f=0.0):
    """Pulse response from an ngspice transient, on a uniform grid of the given step.

    The source is 50 ohm per leg and the load load_ohm per leg, with load_f across it when
    given. The incident pulse is 1 V differential with the rising edge starting at t = 0.
    """
    fall = bit_period
    points = f"0 0 {edge:.6g} {{a}} {fall:.6g} {{a}} {fall + edge:.6g} 0"
    deck = _header(netlist) + f"""
Vp sp 0 pwl({points.format(a=1)})
Vn sn 0 pwl({points.format(a=-1)})
Rsp sp ap {Z0}
Rsn sn an {Z0}
Xch ap an bp bn 0 {subckt}
Rlp bp 0 {load_ohm}
Rln bn 0 {load_ohm}
"""
    if load_f:
        deck += f"Clp bp 0 {load_f:.6g}\nCln bn 0 {load_f:.6g}\n"
    analysis = f"tran {step:.6g} {stop:.6g} 0 {step:.6g}\nlinearize v(bp) v(bn)"
    deck += _control(analysis, "tran.raw", ["v(bp)", "v(bn)"])
    (vectors,) = run_deck(deck, ["tran.raw"], workdir, "tran")
    return vectors["time"], vectors["v(bp)"] - vectors["v(bn)"]


# LOAD AT THE PADS
def _linear_runs(freqs):
    """Split a rising frequency list into runs that ngspice can sweep with ac lin.

    Runs are grown from the top, so a stray low point goes alone. ngspice returns one point
    for ac lin 2, so a run of two is swept as two runs of one.
    """
    runs = [[freqs[-1]]]
    for freq in freqs[-2::-1]:
        run = runs[-1]
        if len(run) < 2 or np.isclose(run[-1] - freq, run[0] - run[1], rtol=1e-9):
            run.append(freq)
        else:
            runs.append([freq])
    split = []
    for run in reversed(runs):
        split += [[freq] for freq in reversed(run)] if len(run) == 2 else [run[::-1]]
    return [np.array(run) for run in split]


def thevenin(netlist, freqs, subckt="channel", workdir=None, source_ohm=Z0):
    """Differential Thevenin equivalent of driver and channel at the receiver end.

    The driver is 1 V differential open circuit behind source_ohm a leg. Returns a dict
    with freq, v_open (the open-circuit differential at the receiver end) and z_out (the
    differential impedance looking back into the channel with the source at rest).
    """
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    if freqs.size == 0 or freqs[0] <= 0 or np.any(np.diff(freqs) <= 0):
        raise ValueError("AC frequencies must be positive and rising")

    # Open end from the driver, and a 1 A differential current into the far end.
    deck = _header(netlist) + f"""
Vop osp 0 dc 0 ac 0.5
Von osn 0 dc 0 ac 0.5 180
Rosp osp oa_p {source_ohm}
Rosn osn oa_n {source_ohm}
Xopen oa_p oa_n ob_p ob_n 0 {subckt}
Robp ob_p 0 1e12
Robn ob_n 0 1e12

Rzsp za_p 0 {source_ohm}
Rzsn za_n 0 {source_ohm}
Xback za_p za_n zb_p zb_n 0 {subckt}
Izp 0 zb_p dc 0 ac 1
Izn 0 zb_n dc 0 ac 1 180
"""
    names = ["v(ob_p)", "v(ob_n)", "v(zb_p)", "v(zb_n)"]
    found = {name: [] for name in ["frequency"] + names}
    for index, run in enumerate(_linear_runs(freqs)):
        sweep = f"ac lin {len(run)} {run[0]:.12g} {run[-1]:.12g}"
        (vectors,) = run_deck(deck + _control(sweep, "thevenin.raw", names), ["thevenin.raw"],
                              workdir, f"thevenin{index}")
        if len(vectors["frequency"]) != len(run) \
                or not np.allclose(vectors["frequency"].real, run, rtol=1e-9):
            raise SimulationError(f"AC run returned {len(vectors['frequency'])} of {len(run)} "
                                  f"points from {run[0]:g} Hz")
        for name in found:
            found[name].append(vectors[name])
    vectors = {name: np.concatenate(parts) for name, parts in found.items()}
    return {
        "freq": vectors["frequency"].real,
        "v_open": vectors["v(ob_p)"] - vectors["v(ob_n)"],
        "z_out": vectors["v(zb_p)"] - vectors["v(zb_n)"],
    }


def pad_load(freqs, termination_ohm=50.0, pad_f=200e-15):
    """Differential impedance of the simple receiver: a termination leg and a pad per side."""
    admittance = 1 / termination_ohm + 2j * np.pi * np.asarray(freqs, dtype=float) * pad_f
    return 2 / admittance


def pulse_at_pads(netlist, amplitude, termination_ohm=50.0, pad_f=200e-15, bit_period=625e-12,
                  edge=100e-12, df=10e6, fmax=12e9, subckt="channel", workdir=None):
    """Pulse at the pads from an FFT of the channel loaded by the simple receiver.

    amplitude is the open-circuit differential of one bit at the driver, so a driver of
    swing volts peak to peak sends bits of +-swing/2. DC is taken from a 1 Hz point.
    """
    count = int(round(fmax / df))
    freqs = np.concatenate(([1.0], df * np.arange(1, count + 1)))
    source = thevenin(netlist, freqs, subckt, workdir)
    load = pad_load(freqs, termination_ohm, pad_f)
    transfer = source["v_open"] * load / (load + source["z_out"])
    transfer[0] = transfer[0].real
    return pulse_from_sdd21(np.concatenate(([0.0], freqs[1:])), amplitude * transfer, bit_period, edge)


# FIGURES
def _refine(times, values, index):
    """Time and value of a parabola through the sample at index and its neighbours."""
    if index <= 0 or index >= len(values) - 1:
        return times[index], values[index]
    before, here, after = values[index - 1], values[index], values[index + 1]
    curve = before - 2 * here + after
    shift = 0.0 if curve == 0 else 0.5 * (before - after) / curve
    step = times[index + 1] - times[index]
    return times[index] + shift * step, here - 0.25 * (before - after) * shift


def main_cursor(times, response):
    """Time and value of the pulse peak."""
    return _refine(times, response, int(np.argmax(response)))


def cursors(times, response, bit_period=625e-12, count=12):
    """Samples at the peak and every bit period after it, h0 first."""
    peak_time, _ = main_cursor(times, response)
    return np.interp(peak_time + bit_period * np.arange(count), times, response)


def echo_lobe(times, echo, reference_time, expected_ui, bit_period=625e-12, window_ui=1.0):
    """Centre lobe of an echo alone: the most negative point within window_ui of expected_ui.

    Positions are in UI after reference_time (the main pulse's peak or a sampling instant).
    Returns the lobe's position, its value and the largest values within 1.5 UI before and
    after it (the side lobes). A lobe on the window's edge is no lobe and raises ValueError.
    """
    times, echo = np.asarray(times, dtype=float), np.asarray(echo, dtype=float)
    if times.ndim != 1 or times.shape != echo.shape or times.size < 3:
        raise ValueError("times and echo must be equal arrays of at least 3 points")
    position = (times - reference_time) / bit_period
    inside = np.flatnonzero(abs(position - expected_ui) <= window_ui)
    if inside.size < 3:
        raise ValueError(f"no samples within {window_ui} UI of {expected_ui} UI")
    index = inside[int(np.argmin(echo[inside]))]
    if index in (inside[0], inside[-1]) or echo[index] >= 0:
        raise ValueError(f"no negative centre lobe within {window_ui} UI of {expected_ui} UI")

    lobe_time, lobe = _refine(times, echo, index)
    before = (position >= position[index] - 1.5) & (position < position[index])
    after = (position > position[index]) & (position <= position[index] + 1.5)
    if not (before.any() and after.any()):
        raise ValueError("the echo does not span 1.5 UI either side of its centre lobe")
    return (lobe_time - reference_time) / bit_period, lobe, echo[before].max(), echo[after].max()


def echo_cursor(times, echo, sample_time, bit_period=625e-12, first=2, last=9):
    """Cursor from first to last that samples the echo alone's centre lobe.

    The echo alone is sampled at sample_time + n UI, and the centre lobe of a pair of
    low-impedance connectors is its most negative sample. The largest magnitude would not
    do, because the leading side lobe is nearly as large and the connectors also reshape
    the main pulse's first cursors. Returns the cursor and the samples of cursors first to
    last. Ties go to the earlier cursor, and no negative sample raises ValueError.
    """
    times, echo = np.asarray(times, dtype=float), np.asarray(echo, dtype=float)
    instants = sample_time + bit_period * np.arange(first, last + 1)
    if times.ndim != 1 or times.shape != echo.shape or instants[0] < times[0] \
            or instants[-1] > times[-1]:
        raise ValueError("the echo does not span the cursors")
    samples = np.interp(instants, times, echo)
    if samples.min() >= 0:
        raise ValueError("the echo alone has no negative cursor")
    return first + int(np.argmin(samples)), samples
