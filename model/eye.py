import math

import numpy as np

from model import link as model_link
from model import params as model_params
from model import pulse as model_pulse
import measure
import prbs

JITTER_UI = 0.01         # rms, taken for the BER estimate since no bench measures more
PRBS7_PERIOD = 127


# SUMMER OUTPUT AT GIVEN INSTANTS
def summer_samples(params, port, codes, bits, launch, instants, indices):
    """Summer output of the model at the lane's instants, without noise.

    bits are sent from launch (the first bit's edge at the driver, the differential is 0 before it),
    instants[j] is the sampling instant of bit indices[j], and the even and odd halves use their
    own front ends. The tap DACs act on the sent bits, as they do on an error-free lane:
    y = sum over i of d[i] p(t - launch - i UI) - h2 LSB h2_code d[n-2] - slide LSB s hs_code d[n-c],
    with (c, s) the position map's entry at hs_pos.
    """
    signs = 2 * np.asarray(bits, dtype=float) - 1
    instants = np.asarray(instants, dtype=float)
    indices = np.asarray(indices, dtype=int)
    if signs.size == 0 or instants.size != indices.size or instants.size == 0:
        raise measure.MeasureError("the eye needs bits and one instant per compared bit")
    if indices.min() < 8 or indices.max() >= signs.size:
        raise measure.MeasureError("compared bits need 8 bits of history inside the sequence")
    code = int(codes["ctle_code"])
    cursor, sign = params.position_map[int(codes["hs_pos"])]
    samples = np.empty(instants.size)
    shapes = {half: model_pulse.summer_pulse(params, code, port, half) for half in ("even", "odd")}
    for j, (instant, n) in enumerate(zip(instants, indices)):
        tau, shape = shapes["odd" if n % 2 else "even"]
        offsets = instant - launch - params.ui * np.arange(signs.size)
        inside = (offsets >= tau[0]) & (offsets <= tau[-1])
        value = float(np.dot(signs[inside], np.interp(offsets[inside], tau, shape)))
        value -= codes["h2_code"] * params.h2_lsb * signs[n - 2]
        value -= codes["hs_code"] * sign * params.slide_lsb * signs[n - cursor]
        samples[j] = value
    return samples


def h1_volts(params, codes):
    """h1 = (level_even - level_odd) / 2 in threshold codes, in volts at the slicer input."""
    if "h1" in codes:
        return float(codes["h1"])
    lsb = (params.threshold_lsb["e_x"] + params.threshold_lsb["o_x"]) / 2
    return (codes["thr_e_x"] - codes["thr_o_x"]) / 2 * lsb


def eye_height(samples, bits, previous, h1):
    """Smallest gap between ones and zeros of the summer output less h1 d[n-1], as the lane measures it."""
    return measure.eye_height(samples, bits, previous, h1)


def lane_eye(params_path, codes, bits, launch, instants, indices, port):
    """Model eye height (V) for a lane run: its parameter file, loaded codes, bits, instants and channel.

    port is the channel_port of the channel netlist that the lane ran.
    """
    params = model_params.Params.load(params_path)
    samples = summer_samples(params, port, codes, bits, launch, instants, indices)
    bits = np.asarray(bits, dtype=int)
    indices = np.asarray(indices, dtype=int)
    return eye_height(samples, bits[indices], bits[indices - 1], h1_volts(params, codes))


# PRBS7 EYE, BATHTUB AND BER ESTIMATE
def prbs7_cursor_eye(cursors, first, codes, params):
    """Eye of a full PRBS7 period from cursors at one phase, taps applied on the sent bits, no noise.

    Returns (eye height, samples, bits, previous) over one period, with the pattern repeated so
    every cursor sees its real history.
    """
    period = np.array(prbs.prbs7(PRBS7_PERIOD), dtype=int)
    repeats = int(math.ceil((len(cursors) + 10) / PRBS7_PERIOD)) + 1    # the oldest sample still has a full history
    bits = np.tile(period, repeats)
    signs = 2.0 * bits - 1
    lead = max(0, -first)
    n = np.arange(bits.size - PRBS7_PERIOD - lead, bits.size - lead)
    cursor, sign = params.position_map[int(codes["hs_pos"])]
    samples = np.array([sum(h * signs[m - k] for k, h in enumerate(cursors, start=first)) for m in n])
    samples -= codes["h2_code"] * params.h2_lsb * signs[n - 2]
    samples -= codes["hs_code"] * sign * params.slide_lsb * signs[n - cursor]
    h1 = h1_volts(params, codes)
    return eye_height(samples, bits[n], bits[n - 1], h1), samples, bits[n], bits[n - 1]


def ber_estimate(samples, bits, previous, h1, thresholds, slopes, noise_rms, ui, jitter_ui=JITTER_UI):
    """Mean over the samples of Q(distance to the slicer threshold / sigma), sigma^2 = noise^2 + (slope jitter)^2.

    thresholds are (A, B) in volts: a bit after a 1 is decided by A, after a 0 by B. This is an
    estimate from Gaussian noise and jitter, not a simulated error rate.
    """
    samples = np.asarray(samples, dtype=float)
    bits = np.asarray(bits, dtype=int)
    previous = np.asarray(previous, dtype=int)
    level = np.where(previous == 1, thresholds[0], thresholds[1])
    distance = np.where(bits == 1, samples - level, level - samples)
    sigma = np.sqrt(noise_rms ** 2 + (np.asarray(slopes) * jitter_ui * ui) ** 2)
    if np.any(sigma <= 0):
        raise measure.MeasureError("the BER estimate needs noise or jitter")
    tail = np.array([0.5 * math.erfc(d / s / math.sqrt(2)) for d, s in zip(distance, sigma)])
    return float(tail.mean())


def bathtub(params, port, codes, offsets_ui, jitter_ui=JITTER_UI):
    """Eye height and BER estimate over sampling-phase offsets (in UI) from the phase of the bring-up code.

    Returns rows of (offset UI, eye height V, BER estimate).
    """
    code = int(codes["ctle_code"])
    tau, shape = model_pulse.summer_pulse(params, code, port, "even")
    phase = model_link.best_phase(tau, shape, params.ui)
    first = -model_pulse.PRECURSORS
    noise = params.noise_rms[str(code)]
    h1 = h1_volts(params, codes)
    thresholds = (h1, -h1)
    rows = []
    slope_step = 0.02 * params.ui
    for offset in offsets_ui:
        at = phase + offset * params.ui
        cursors = model_pulse.cursors(tau, shape, at, params.ui)
        eye, samples, bits, previous = prbs7_cursor_eye(cursors, first, codes, params)
        later = model_pulse.cursors(tau, shape, at + slope_step, params.ui)
        _, shifted, _, _ = prbs7_cursor_eye(later, first, codes, params)
        slopes = np.abs(shifted - samples) / slope_step
        rows.append((float(offset), eye, ber_estimate(samples, bits, previous, h1, thresholds, slopes,
                                                      noise, params.ui, jitter_ui)))
    return rows
