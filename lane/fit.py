import dataclasses

import numpy as np

from measure import MeasureError, saturate

SLIDE_FIRST, SLIDE_LAST = 3, 8
TAIL = 24


@dataclasses.dataclass
class Cursors:
    phase: float             # sampling instant after the launch of the bit, s
    values: dict             # cursor index -> summer output, V


@dataclasses.dataclass
class Codes:
    phase: float
    h0: float
    h1: float
    h2_code: int
    slide_position: int      # cursor index, 3 to 8
    slide_code: int
    threshold_a: int
    threshold_b: int
    level_even: int
    level_odd: int
    residual: float          # worst-case residual ISI after the taps, V
    cursors: dict


def cursors_at(time, pulse, phase, ui, first=-2, last=TAIL):
    """Cursor values of a pulse response sampled at phase + k UI."""
    instants = phase + ui * np.arange(first, last + 1)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("the pulse response does not span the cursors")
    return Cursors(phase, dict(zip(range(first, last + 1), np.interp(instants, time, pulse))))


def slide_position(values):
    """Cursor of 3 to 8 that stands out most from its neighbours: |h_k - (h_k-1 + h_k+1) / 2|.

    A smooth tail has little excess, so an echo wins over a larger but smooth cursor. A tie goes
    to the earlier cursor.
    """
    missing = [k for k in range(SLIDE_FIRST - 1, SLIDE_LAST + 2) if k not in values]
    if missing:
        raise MeasureError(f"cursors {missing} are needed for the sliding position")
    excess = {k: abs(values[k] - (values[k - 1] + values[k + 1]) / 2) for k in range(SLIDE_FIRST, SLIDE_LAST + 1)}
    return max(excess, key=lambda k: (excess[k], -k))


def echo_cursor(time, echo, phase, ui, first=SLIDE_FIRST - 1, last=TAIL):
    """Cursor from first to last of the echo alone's negative centre lobe at the sampling phase."""
    values = cursors_at(time, echo, phase, ui, first, last).values
    if min(values.values()) >= 0:
        raise MeasureError("the echo alone has no negative cursor")
    return min(values, key=lambda k: (values[k], k))


def zero_force(cursors, h2_lsb, slide_lsb, threshold_lsb, threshold_offset=0.0):
    """Tap and threshold codes that cancel h1, h2 and the cursor of 3 to 8 that slide_position picks.

    Offsets are the slicers' input offsets in volts; a threshold code adds their negative.
    """
    if min(h2_lsb, slide_lsb, threshold_lsb) <= 0:
        raise MeasureError("LSBs must be positive")
    h = cursors.values
    h0, h1, h2 = h[0], h[1], h[2]
    if h0 <= 0:
        raise MeasureError("the main cursor is not positive")
    h2_code = saturate(h2 / h2_lsb, -31, 31)
    position = slide_position(h)
    slide_code = saturate(h[position] / slide_lsb, -31, 31)
    cancelled = {0: h0, 1: h1, 2: h2 - h2_code * h2_lsb, position: h[position] - slide_code * slide_lsb}
    residual = sum(abs(value) for key, value in h.items() if key not in (0, 1, 2, position))
    residual += abs(cancelled[2]) + abs(cancelled[position])

    def threshold(volts):
        return saturate((volts - threshold_offset) / threshold_lsb, -256, 255)

    return Codes(cursors.phase, h0, h1, h2_code, position, slide_code,
                 threshold(h1), threshold(-h1), threshold(h0 + h1), threshold(h0 - h1),
                 residual, dict(h))


def best_phase(time, pulse, ui, h2_lsb, slide_lsb, threshold_lsb, steps=64):
    """Sampling phase within one UI around the peak that leaves the widest worst-case eye."""
    peak = time[int(np.argmax(pulse))]
    best = None
    for phase in peak + ui * (np.arange(steps) / steps - 0.5):
        codes = zero_force(cursors_at(time, pulse, phase, ui), h2_lsb, slide_lsb, threshold_lsb)
        opening = codes.h0 - codes.residual
        if best is None or opening > best[0]:
            best = (opening, phase)
    return best[1]
