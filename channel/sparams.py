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
               subckt="channel", workdir=None):
    """Pulse response from an ngspice transient, on a uniform grid of the given step.

    The source and load are 50 ohm per leg, and the incident pulse is 1 V differential
    with the rising edge starting at t = 0.
    """
    fall = bit_period
    points = f"0 0 {edge:.6g} {{a}} {fall:.6g} {{a}} {fall + edge:.6g} 0"
    deck = _header(netlist) + f"""
Vp sp 0 pwl({points.format(a=1)})
Vn sn 0 pwl({points.format(a=-1)})
Rsp sp ap {Z0}
Rsn sn an {Z0}
Xch ap an bp bn 0 {subckt}
Rlp bp 0 {Z0}
Rln bn 0 {Z0}
"""
    analysis = f"tran {step:.6g} {stop:.6g} 0 {step:.6g}\nlinearize v(bp) v(bn)"
    deck += _control(analysis, "tran.raw", ["v(bp)", "v(bn)"])
    (vectors,) = run_deck(deck, ["tran.raw"], workdir, "tran")
    return vectors["time"], vectors["v(bp)"] - vectors["v(bn)"]


# FIGURES
def main_cursor(times, response):
    """Time and value of the pulse peak."""
    index = int(np.argmax(response))
    return times[index], response[index]


def cursors(times, response, bit_period=625e-12, count=12):
    """Samples at the peak and every bit period after it, h0 first."""
    peak_time, _ = main_cursor(times, response)
    return np.interp(peak_time + bit_period * np.arange(count), times, response)


def echo(times, response, bit_period=625e-12, expected=5.0, reference=None):
    """Largest echo deviation within 1.5 UI of expected UI after the peak.

    The deviation is taken from reference (the same channel without the echo, on the same
    times) when given, otherwise from the chord across the window, which overstates it by
    a quarter or so on a lossy tail. Returns the position in UI after the peak and the
    deviation relative to the peak.
    """
    peak_time, peak = main_cursor(times, response)
    position = (times - peak_time) / bit_period
    offset = position - expected
    if reference is not None:
        baseline = np.asarray(reference)
    else:
        ends = np.interp([-1.5, 1.5], offset, response)
        baseline = np.interp(offset, [-1.5, 1.5], ends)
    inside = abs(offset) <= 1.5
    deviation = (response - baseline)[inside]
    index = int(np.argmax(abs(deviation)))
    return position[inside][index], deviation[index] / peak
