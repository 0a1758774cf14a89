import math
import tempfile

import numpy as np

from model import params as model_params
from model import placement
from model import pulse as model_pulse

BLOCK = 8192             # bits generated and filtered ahead
PATTERNS = {"prbs31": (31, 28), "prbs7": (7, 6)}
ECHO_SEARCH = range(2, 11)
COMMITTED = "committed"  # echo_ui of the nominal layout, as channel.spice holds it
PHASE_STEPS = 64


# PATTERNS
def prbs(taps, count, state):
    """count bits of d[n] = d[n-a] xor d[n-b] from a nonzero state (bit 0 is d[n-1]), and the new state."""
    a, b = taps
    history = [(state >> k) & 1 for k in range(a)][::-1]    # d[n-a] .. d[n-1]
    bits = np.empty(count + a, dtype=np.int8)
    bits[:a] = history
    # b new bits at a time only read bits that already exist
    for start in range(a, count + a, b):
        stop = min(start + b, count + a)
        bits[start:stop] = bits[start - a:stop - a] ^ bits[start - b:stop - b]
    new_state = 0
    for k in range(a):
        new_state |= int(bits[count + a - 1 - k]) << k
    return bits[a:], new_state


def seed_state(pattern, seed):
    order = PATTERNS[pattern][0]
    return int(np.random.default_rng(seed).integers(1, 1 << order))


# EQUATIONS
def symbols(bits):
    """d = 2 b - 1."""
    return 2 * np.asarray(bits, dtype=np.int8) - 1


def channel_samples(cursors, first, signs, start, stop):
    """y[n] = sum over k of h[k] d[n-k], for n in start..stop-1; cursors[i] is h[first + i]."""
    last = first + len(cursors) - 1
    window = signs[start - last:stop - first].astype(float)
    return np.convolve(window, cursors, mode="valid")


def dac_term(code, lsb, decision):
    """A tap DAC subtracts code x LSB x d."""
    return code * lsb * decision


def threshold_volts(code, lsb, offset, shift):
    """A slicer trips when the summer output exceeds code x LSB plus its offset and its memory shift."""
    return code * lsb + offset + shift


def unrolled(q_a, q_b, previous, force):
    """Slicer A when the other half's latest decision was 1, else B; cal_force bit 0 forces A, bit 1 forces B."""
    if force & 1:
        return q_a
    if force & 2:
        return q_b
    return q_a if previous else q_b


def best_phase(tau, pulse, ui, steps=PHASE_STEPS, polarity=placement.POLARITY):
    """Phase within a UI around the peak that leaves the largest h0 less the residual ISI of an ideal DFE.

    The DFE takes h1 (unrolled), h2 and the one cursor of 3 to 8 that the search rule picks;
    every other cursor from -3 to 60 counts against the opening.
    """
    peak = tau[int(np.argmax(pulse))]
    best = None
    for phase in peak + ui * (np.arange(steps) / steps - 0.5):
        h = model_pulse.cursors(tau, pulse, phase, ui)
        first = -model_pulse.PRECURSORS
        opening = h[-first] - residual(h, first, polarity)
        if best is None or opening > best[0]:
            best = (opening, phase)
    return float(best[1])


def residual(h, first, polarity=placement.POLARITY):
    """Sum of |h| over the cursors that an ideal DFE leaves, with the sliding cursor placed by the search rule."""
    taken = {0, 1, 2, placement.place_cursors(h, first, polarity).position}
    return sum(abs(v) for k, v in enumerate(h, start=first) if k not in taken)


def echo_cursor_of(echo, first):
    """Cursor of the echo alone's centre lobe, its most negative sample.

    The channel's connectors are low-impedance, so the centre lobe is negative. Its leading
    side lobe can come near it in size, so the largest magnitude is not used. Ties go to the
    earlier cursor.
    """
    cursors = list(ECHO_SEARCH)
    values = [echo[k - first] for k in cursors]
    if min(values) >= 0:
        raise ValueError("the echo alone has no negative cursor")
    return cursors[int(np.argmin(values))]


# LINK
class Link:
    def __init__(self, params, table, edge_table, pattern="prbs31", seed=1, noise=True, echo=None, echo_cursor=None,
                 edge_echo=None):
        """table(code) gives the cursors (even, odd) of the summer outputs, h[k] from k = -PRECURSORS.

        table holds them at the effective sampling instant, where A and B decide, and edge_table at
        the buffered slicer clock edge (clock_lead earlier), where the error slicers' trips are referred.
        echo and edge_echo are the echo alone at the two instants.
        """
        if pattern not in PATTERNS:
            raise ValueError(f"pattern {pattern!r} is not one of {sorted(PATTERNS)}")
        self.params = params
        self.table = table
        self.edge_table = edge_table
        self.ui = params.ui
        self.pattern = pattern
        self.noise = noise
        self.offsets = dict(params.offsets)
        self.extra = {}
        self.sent = []
        self.echo = echo
        self.edge_echo = edge_echo
        self.echo_cursor = echo_cursor
        self.last_summer = []
        self.last_summer_edge = []

        # memory: swing between the settled shifts, and the decay per evaluation
        decay_memory = math.exp(-24 * 2 * self.ui / params.memory_tau)
        self.memory_swing = {name: value * (1 + decay_memory) / (1 - decay_memory)
                             for name, value in params.memory.items()}
        self.memory_decay = math.exp(-2 * self.ui / params.memory_tau)
        self.memory_state = {name: 0.0 for name in model_params.SLICERS}

        self.taps = PATTERNS[pattern]
        self.state = seed_state(pattern, seed)
        self.rng = np.random.default_rng(seed)
        self.cursor_cache = {}
        self.edge_cache = {}
        self.signs = np.zeros(0, dtype=np.int8)
        self.base = 0
        self.decisions = [0] * 10    # before the first bit every history bit reads 0
        self.count = 0
        self.filtered = np.zeros(0)
        self.filtered_edge = np.zeros(0)
        self.noise_samples = np.zeros(0)
        self.filtered_code = None
        self.filtered_from = 0

    @classmethod
    def from_ports(cls, params, port, echo_port=None, pattern="prbs31", seed=1, noise=True, phase_code=None):
        """A link over a channel port; the bench clocks sit at the best phase of the bring-up code."""
        code = params.bring_up_code if phase_code is None else phase_code
        if code is None:
            raise ValueError("the parameter set has no bring-up code yet, so a phase code must be given")
        tau, even = model_pulse.summer_pulse(params, code, port, "even")
        phase = best_phase(tau, even, params.ui)
        edge = params.edge_phase(phase)
        echo = echo_cursor = edge_echo = None
        if echo_port is not None:
            _, plain = model_pulse.summer_pulse(params, code, echo_port, "even")
            echo = model_pulse.cursors(tau, even - plain, phase, params.ui)
            edge_echo = model_pulse.cursors(tau, even - plain, edge, params.ui)
            echo_cursor = echo_cursor_of(echo, -model_pulse.PRECURSORS)
        pulses = {}

        def at(ctle_code, instant):
            if ctle_code not in pulses:
                pulses[ctle_code] = [model_pulse.summer_pulse(params, ctle_code, port, half) for half in ("even", "odd")]
            return [model_pulse.cursors(tau, shape, instant, params.ui) for tau, shape in pulses[ctle_code]]

        link = cls(params, lambda ctle_code: at(ctle_code, phase), lambda ctle_code: at(ctle_code, edge),
                   pattern, seed, noise, echo, echo_cursor, edge_echo)
        link.phase = phase
        return link

    @classmethod
    def from_file(cls, path, echo_ui=5, pattern="prbs31", seed=1, noise=True, phase_code=None):
        params = model_params.Params.load(path)
        with tempfile.TemporaryDirectory(prefix="model_link_") as scratch:
            if echo_ui is None:
                port = model_pulse.channel_port(model_pulse.channel_text(None, False, scratch), scratch)
                echo_port = None
            elif echo_ui == COMMITTED:
                port = model_pulse.channel_port(model_pulse.channel_text(None, True, scratch), scratch)
                echo_port = model_pulse.channel_port(model_pulse.channel_text(None, False, scratch), scratch)
            else:
                port = model_pulse.channel_port(model_pulse.channel_text(echo_ui, True, scratch), scratch)
                echo_port = model_pulse.channel_port(model_pulse.channel_text(echo_ui, False, scratch), scratch)
        return cls.from_ports(params, port, echo_port, pattern, seed, noise, phase_code)

    # CURSORS
    def cursors(self, code):
        """h[k] of each half at its own sampling instant, k from -PRECURSORS, with the added cursors."""
        return self.cached(code, self.table, self.cursor_cache, 0)

    def edge_cursors(self, code):
        """h[k] of each half at its slicer clock edge, with the added cursors."""
        return self.cached(code, self.edge_table, self.edge_cache, 1)

    def cached(self, code, table, cache, column):
        if code not in cache:
            cache[code] = [np.asarray(h, dtype=float) for h in table(code)]
        first = -model_pulse.PRECURSORS
        result = [h.copy() for h in cache[code]]
        for k, volts in self.extra.items():
            for h in result:
                h[k - first] += volts[column]
        return result

    def add_cursor(self, k, volts, edge_volts=None):
        """Add volts to cursor k of both halves, and edge_volts (volts when not given) at the clock edge."""
        if not -model_pulse.PRECURSORS <= k <= model_pulse.POSTCURSORS:
            raise ValueError(f"cursor {k} outside the model's span")
        if edge_volts is None:
            edge_volts = volts
        sample, edge = self.extra.get(k, (0.0, 0.0))
        self.extra[k] = (sample + volts, edge + edge_volts)
        self.filtered_code = None

    # STREAM
    def extend(self):
        """Generate the next block of bits, keeping the span of cursors behind."""
        bits, self.state = prbs(self.taps, BLOCK, self.state)
        if self.signs.size == 0:
            lead, _ = prbs(self.taps, model_pulse.POSTCURSORS, seed_state(self.pattern, 12345))
            self.signs = symbols(lead)
            self.base = -model_pulse.POSTCURSORS
        self.signs = np.concatenate((self.signs, symbols(bits)))

    def refilter(self, code):
        """Channel samples for both halves from the current bit on, at the code in force."""
        last = model_pulse.PRECURSORS
        while self.signs.size + self.base - last < self.count + BLOCK // 2:
            self.extend()
        start = self.count
        stop = self.signs.size + self.base - last
        offset = -self.base
        parity = (np.arange(start, stop) & 1).astype(bool)

        def samples(pair):
            even, odd = (channel_samples(h, -model_pulse.PRECURSORS, self.signs, start + offset, stop + offset)
                         for h in pair)
            return np.where(parity, odd, even)

        self.filtered = samples(self.cursors(code))
        self.filtered_edge = samples(self.edge_cursors(code))
        sigma = self.params.noise_rms[str(code)] if self.noise else 0.0
        self.noise_samples = self.rng.normal(0.0, sigma, stop - start) if sigma else np.zeros(stop - start)
        self.filtered_from = start
        self.filtered_code = code

    # CAPTURE
    def capture(self, codes):
        code = int(codes["ctle_code"])
        if code != self.filtered_code or self.count + 4 > self.filtered_from + self.filtered.size:
            self.refilter(code)
        p = self.params
        cursor, sign = p.position_map[codes["hs_pos"]]
        h2_code, slide_code = codes["h2_code"], codes["hs_code"] * sign
        cal = codes["cal_en"]
        force = codes["cal_force"]
        decay, state, swing, offsets, lsb = (self.memory_decay, self.memory_state, self.memory_swing,
                                             self.offsets, p.threshold_lsb)
        thresholds = {}
        for name in model_params.SLICERS:
            thresholds[name] = codes["thr_" + name] * lsb[name] + offsets[name]
        # cal_en holds the summer input at zero, so no previous bit reaches the error slicers there
        shifts = {name: 0.0 if cal else p.trip_shift(name, codes["thr_" + name])
                  for name in model_params.ERROR_SLICERS}
        decisions = self.decisions
        data = error = 0
        summer, summer_edge = [], []
        base = self.count - self.filtered_from
        for i in range(4):
            n = len(decisions)
            taps = self.noise_samples[base + i]
            taps -= dac_term(h2_code, p.h2_lsb, 2 * decisions[n - 2] - 1)
            taps -= dac_term(slide_code, p.slide_lsb, 2 * decisions[n - cursor] - 1)
            y = taps + (0.0 if cal else self.filtered[base + i])
            y_edge = taps + (0.0 if cal else self.filtered_edge[base + i])
            summer.append(y)
            summer_edge.append(y_edge)
            half = "o_" if (self.count + i) & 1 else "e_"
            outcome = {}
            for slicer in "abx":
                name = half + slicer
                threshold = thresholds[name] + swing[name] / 2 * state[name]
                if decisions[n - 1] and name in shifts:
                    threshold += shifts[name]
                # the error slicers' trips are referred to the summer output at their clock edge
                q = (y_edge if name in shifts else y) > threshold
                state[name] = decay * state[name] + (1 - decay) * (1.0 if q else -1.0)
                outcome[slicer] = q
            bit = int(unrolled(outcome["a"], outcome["b"], decisions[n - 1], force))
            decisions.append(bit)
            data |= bit << i
            error |= int(outcome["x"]) << i
        if len(decisions) > 64:
            del decisions[:-16]
        start = self.count - self.base
        self.sent.extend(int(s > 0) for s in self.signs[start:start + 4])
        self.count += 4
        self.last_summer = summer
        self.last_summer_edge = summer_edge
        return data, error
