import math

import numpy as np


class MeasureError(ValueError):
    pass


# WAVEFORMS
def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "time":
        raise MeasureError(f"{path} has no time column")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has {data.shape} values for {len(header)} names")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path} has time going backwards")
    return columns


def sample(time, values, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, values)


def crossings(time, values, level):
    """Times at which values cross level, interpolated, with +1 for a rise and -1 for a fall."""
    above = values > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0), np.where(above[index + 1], 1, -1)


def rising_edges(time, values, level):
    """Times at which values cross level upwards, interpolated."""
    times, senses = crossings(time, values, level)
    return times[senses > 0]


def edges_after(edges, starts, span):
    """The one edge within span after each start (start included). Edges must come in time order."""
    edges = np.asarray(edges, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges out of time order")
    if span <= 0:
        raise MeasureError("the span after each start must be positive")
    picked = np.empty(starts.size)
    for index, start in enumerate(starts):
        inside = edges[(edges >= start) & (edges < start + span)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} edges within {span * 1e12:.1f} ps after {start * 1e9:.4f} ns")
        picked[index] = inside[0]
    return picked


# BIT COMPARE
def align_and_count(sent, received, first, shifts, least=1):
    """Errors of received against sent at the best alignment.

    received[r] is taken as sent[r + shift]. Only sent bits from index first on are compared, and
    a shift that compares fewer than least bits is not considered. Returns (errors, compared, shift) for the shift with the fewest errors. Among equal errors the
    shift that compares more bits wins, and then the smaller shift.
    """
    sent = np.asarray(sent, dtype=int)
    received = np.asarray(received, dtype=int)
    if sent.size == 0 or received.size == 0:
        raise MeasureError("no bits to compare")
    if not set(np.unique(sent)) <= {0, 1} or not set(np.unique(received)) <= {0, 1}:
        raise MeasureError("bits must be 0 or 1")
    best = None
    for shift in shifts:
        index = np.arange(received.size) + shift
        keep = (index >= first) & (index < sent.size)
        compared = int(keep.sum())
        if compared < max(least, 1):
            continue
        errors = int(np.count_nonzero(received[keep] != sent[index[keep]]))
        if best is None or (errors, -compared, shift) < (best[0], -best[1], best[2]):
            best = (errors, compared, shift)
    if best is None:
        raise MeasureError("no shift overlaps the compared bits")
    return best


def words_to_bits(words):
    """Bits of 4-bit captures, bit 0 of each word first (the oldest)."""
    bits = []
    for word in words:
        if len(word) != 4:
            raise MeasureError("a capture word must have 4 bits")
        bits.extend(int(bit) for bit in word)
    return bits


def logic_levels(values, vdd, margin=0.2):
    """0 or 1 for each sampled digital value; a value between the margins is an error."""
    values = np.asarray(values, dtype=float)
    low, high = margin * vdd, (1 - margin) * vdd
    bad = (values > low) & (values < high)
    if np.any(bad):
        raise MeasureError(f"{int(bad.sum())} digital samples lie between {low:.2f} and {high:.2f} V")
    return (values >= high).astype(int)


# EYE
def eye_height(samples, bits, previous, h1):
    """Smallest gap between ones and zeros of the summer output minus h1 d[n-1] (d = +-1)."""
    samples = np.asarray(samples, dtype=float)
    bits = np.asarray(bits, dtype=int)
    previous = np.asarray(previous, dtype=int)
    if not (samples.size == bits.size == previous.size) or samples.size == 0:
        raise MeasureError("eye samples and bits differ in count")
    corrected = samples - h1 * (2 * previous - 1)
    ones, zeros = corrected[bits == 1], corrected[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError("the eye needs both ones and zeros")
    return float(ones.min() - zeros.max())


# POWER
def mean_over(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the run")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    wave = np.interp(grid, time, values)
    return float(np.trapezoid(wave, grid) / (stop - start))


def energy_per_bit(time, power, start, stop, bit_rate):
    """Mean power over the window divided by the bit rate, in joules."""
    if bit_rate <= 0:
        raise MeasureError("bit rate must be positive")
    return mean_over(time, power, start, stop) / bit_rate


# CODES
def twos_complement(code, bits):
    low, high = -(1 << (bits - 1)), (1 << (bits - 1)) - 1
    if not low <= code <= high:
        raise MeasureError(f"code {code} outside {bits}-bit two's complement")
    return [(code >> k) & 1 for k in range(bits)]


def sign_magnitude(code, magnitude_bits):
    top = (1 << magnitude_bits) - 1
    if abs(code) > top:
        raise MeasureError(f"code {code} outside {magnitude_bits}-bit magnitude")
    return int(code < 0), [(abs(code) >> k) & 1 for k in range(magnitude_bits)]


def saturate(value, low, high):
    return max(low, min(high, int(math.floor(value + 0.5))))


# SWEEPS
def switch_point(bits, settings, first):
    """Setting halfway between the last one that gave first and the next, in a monotonic sweep.

    The sweep must start at first, switch once to the other value and hold it to the end.
    """
    bits = np.asarray(bits, dtype=int)
    settings = np.asarray(settings, dtype=float)
    if bits.size != settings.size or bits.size < 2:
        raise MeasureError("a sweep needs as many settings as decisions, and two at least")
    other = np.nonzero(bits != first)[0]
    if bits[0] != first or other.size == 0 or np.any(bits[other[0]:] == first):
        raise MeasureError(f"the sweep was not bracketed: {''.join(map(str, bits))}")
    return float((settings[other[0] - 1] + settings[other[0]]) / 2)


# BUS ORDER
def bus_order_errors(shift, error_bits, first, samples, levels, guard):
    """Error signs that disagree with the summer output against their half's level.

    error_bits[r] belongs to sent bit r + shift, whose summer sample is samples[r + shift - first].
    levels holds the even and the odd level. Samples within guard of their level are not judged.
    An odd shift puts an odd bit at bit 0, which counts every bit as an error.
    """
    if len(levels) != 2 or guard < 0:
        raise MeasureError("two levels and a non-negative guard are needed")
    if shift % 2:
        return len(error_bits)
    errors = 0
    for r, bit in enumerate(error_bits):
        index = r + shift - first
        if not 0 <= index < len(samples):
            continue
        value, level = samples[index], levels[(r + shift) % 2]
        if abs(value - level) > guard and bit != int(value > level):
            errors += 1
    return errors


def pattern_mean(samples, bits, previous, indices, parity, before):
    """Mean of the samples of ones after a before, on the bits whose index has the given parity."""
    samples = np.asarray(samples, dtype=float)
    bits, previous, indices = (np.asarray(values, dtype=int) for values in (bits, previous, indices))
    if not (samples.size == bits.size == previous.size == indices.size) or samples.size == 0:
        raise MeasureError("pattern samples, bits and indices differ in count")
    if parity not in (0, 1) or before not in (0, 1):
        raise MeasureError(f"parity {parity} and previous bit {before} must be 0 or 1")
    chosen = (indices % 2 == parity) & (bits == 1) & (previous == before)
    if not np.any(chosen):
        raise MeasureError(f"no 1 after a {before} among the bits of parity {parity}")
    return float(samples[chosen].mean())


# OPERATING POINT
def window_faults(values, windows):
    """Each value outside its (low, high) window, as text. A value without a window, or a window
    without a value, is a fault too."""
    faults = []
    for name in sorted(set(values) | set(windows)):
        if name not in values or name not in windows:
            faults.append(f"{name} has no {'window' if name in values else 'value'}")
            continue
        low, high = windows[name]
        value = values[name]
        if not (np.isfinite(value) and low <= value <= high):
            faults.append(f"{name} {value:.4g} outside {low:g} to {high:g}")
    return faults
