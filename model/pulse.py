import tempfile

import numpy as np

from model import params as model_params  # also puts benches/ and channel/ on the path
import driver
import ngspice

STEP_HZ = 12.5e6         # 80 ns period, so the channel's tail has died before it wraps
POINTS = 16000           # 5 ps time step
EMF = driver.SWING / 2   # one symbol of +-1 is half the open-circuit swing of a bit against its absence
PRECURSORS = 3
POSTCURSORS = 60


class PulseError(ValueError):
    pass


# CHANNEL PORT
def channel_grid():
    top = model_params.TOP_HZ
    return np.concatenate(([model_params.LOW_HZ], STEP_HZ * np.arange(1, int(round(top / STEP_HZ)) + 1)))


def channel_port(text, folder=None, name="channel"):
    """Open-circuit voltage per volt of driver EMF and differential source impedance at the channel's far end.

    Two copies of the channel run in one AC analysis: one behind the bench driver's 2 x 50 ohm
    and coupling capacitors with its far end open, and one with the driver quiet and 1 A pushed
    into each leg of its far end in opposite phase, so that its differential voltage is the
    differential impedance.
    """
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="model_channel_") as scratch:
            return channel_port(text, scratch, name)
    frequencies = channel_grid()
    count = len(frequencies) - 1
    deck = "\n".join([
        "* channel port", text,
        "v_sp sp 0 dc 0 ac 0.5", "v_sn sn 0 dc 0 ac 0.5 180",
        f"r_sp sp rp {driver.SOURCE_OHM:g}", f"r_sn sn rn {driver.SOURCE_OHM:g}",
        f"c_sp rp ap {driver.COUPLING_F:g}", f"c_sn rn an {driver.COUPLING_F:g}",
        f"xopen ap an op on 0 {name}", "r_op op 0 1e9", "r_on on 0 1e9",
        f"r_qp 0 qrp {driver.SOURCE_OHM:g}", f"r_qn 0 qrn {driver.SOURCE_OHM:g}",
        f"c_qp qrp qp {driver.COUPLING_F:g}", f"c_qn qrn qn {driver.COUPLING_F:g}",
        f"xdrive qp qn zp zn 0 {name}", "i_zp 0 zp dc 0 ac 1", "i_zn 0 zn dc 0 ac 1 180",
        "r_zp zp 0 1e9", "r_zn zn 0 1e9",
        ".control", "set num_threads=1",
        f"ac lin 1 {model_params.LOW_HZ:g} {model_params.LOW_HZ:g}", "write low.raw v(op) v(on) v(zp) v(zn)",
        f"ac lin {count} {STEP_HZ:g} {model_params.TOP_HZ:g}", "write band.raw v(op) v(on) v(zp) v(zn)",
        ".endc", ".end", ""])
    low, band = ngspice.run_deck(deck, ["low.raw", "band.raw"], folder, "channel_port")
    waves = {key: np.concatenate((low[key], band[key])) for key in ("frequency", "v(op)", "v(on)", "v(zp)", "v(zn)")}
    if not np.allclose(waves["frequency"].real, frequencies, rtol=1e-6):
        raise PulseError("channel port: the AC grid is not the expected one")
    return frequencies, waves["v(op)"] - waves["v(on)"], waves["v(zp)"] - waves["v(zn)"]


def channel_text(echo_ui, echo=True, folder=None):
    """Channel subckt for an echo placement (echo_ui None is the nominal layout)."""
    import generate
    return generate.netlist_text(echo_ui=echo_ui, echo=echo, workdir=folder)


# PULSE
def symbol_spectrum(frequencies, ui, edge=driver.EDGE):
    """One symbol of +-1 at the driver: EMF for a ui-long bit with linear edges, launched at t = 0."""
    f = np.asarray(frequencies, dtype=float)
    return EMF * ui * np.sinc(f * ui) * np.sinc(f * edge) * np.exp(-1j * np.pi * f * (ui + edge))


def resample(source_f, values, target_f):
    """Complex values carried onto another frequency grid, real and imaginary parts linearly."""
    return np.interp(target_f, source_f, values.real) + 1j * np.interp(target_f, source_f, values.imag)


def summer_pulse(params, code, port, half="even"):
    """Summer output for one symbol: channel port loaded by the front end's input impedance, then the front end.

    port is (frequencies, open-circuit voltage per EMF volt, source impedance). Returns (tau, p)
    with tau from the launch of the bit at the driver.
    """
    frequencies, open_voltage, source = port
    transfer, impedance = params.front_end(code, half)
    grid = params.grid()
    transfer, impedance = resample(grid, transfer, frequencies), resample(grid, impedance, frequencies)
    pads = open_voltage * impedance / (impedance + source)
    spectrum = symbol_spectrum(frequencies, params.ui) * pads * transfer
    return periodic_response(frequencies, spectrum)


def periodic_response(frequencies, spectrum):
    """Inverse FFT of a spectrum given at 0 (its first point stands in for DC) and multiples of STEP_HZ."""
    frequencies = np.asarray(frequencies)
    if not np.allclose(frequencies[1:], STEP_HZ * np.arange(1, len(frequencies)), rtol=1e-9):
        raise PulseError("the spectrum is not on the model's grid")
    bins = np.zeros(POINTS // 2 + 1, dtype=complex)
    bins[:len(spectrum)] = spectrum
    bins[0] = spectrum[0].real
    period = 1 / STEP_HZ
    values = np.fft.irfft(bins, POINTS) * POINTS / period
    return np.arange(POINTS) * period / POINTS, values


def cursors(tau, pulse, phase, ui, first=-PRECURSORS, last=POSTCURSORS):
    """Cursor k of the pulse at phase + k ui, for k from first to last."""
    instants = phase + ui * np.arange(first, last + 1)
    if instants[0] < tau[0] or instants[-1] > tau[-1]:
        raise PulseError("the pulse does not span the cursors")
    return np.interp(instants, tau, pulse)
