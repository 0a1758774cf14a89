import numpy as np

from model import link as model_link
from model import placement
from model import pulse as model_pulse

BLOCK = 256              # UI per update
ADAPT_UI = 80_000
SEARCH_SAMPLES = 2048
TRACK_UI = 60_000
SEARCH_FLOOR = 1952      # counts of 2 c(p) - c(p-1) - c(p+1), twice the logic's SEARCH_FLOOR default of 976
SEARCH_MARGIN = 64       # twice the logic's margin default of 32
H1_SCALE = 23            # the logic's H1_SCALE default, error-slicer over data-slicer LSB in 1/16


def received(cursors, first, signs, noise):
    """Channel samples of each bit on its half's cursors, plus noise, before the tap DACs."""
    even, odd = cursors
    last = first + len(even) - 1
    values_even = model_link.channel_samples(even, first, signs, last, signs.size + first)
    values_odd = model_link.channel_samples(odd, first, signs, last, signs.size + first)
    parity = (np.arange(last, signs.size + first) & 1).astype(bool)
    return last, np.where(parity, values_odd, values_even) + noise[last:signs.size + first]


def train(edge_cursors, params, noise_rms, seed=1, adapt_ui=ADAPT_UI, track_ui=TRACK_UI,
          polarity=placement.POLARITY, floor=SEARCH_FLOOR, margin=SEARCH_MARGIN):
    """Sign-sign LMS of the levels, h2 and the sliding tap on decisions equal to the sent bits.

    A fast stand-in for the logic, used to rank CTLE codes: levels and h2 adapt, the search
    places the sliding tap on the error correlations by the logic's rule (model/placement.py),
    and then every tap tracks. Each tap moves at most one LSB per block of BLOCK UI. A search
    that ends ambiguous (a FAIL in the logic) or off leaves the sliding tap off, and the levels
    and h2 still track.

    Only the error slicers are judged here, so the cursors (even, odd) are those at the slicer
    clock edge, where their trips are referred. Each trip holds the slicer's offset and, after
    a previous 1, its history shift at its own code, as in the link.
    """
    first = -model_pulse.PRECURSORS
    total = adapt_ui + SEARCH_SAMPLES * 4 + track_ui
    bits, _ = model_link.prbs((31, 28), total + len(edge_cursors[0]) + 16, model_link.seed_state("prbs31", seed))
    signs = model_link.symbols(bits).astype(float)
    rng = np.random.default_rng(seed)
    start, values = received(edge_cursors, first, signs, rng.normal(0.0, noise_rms, signs.size))
    lsb = params.threshold_lsb["e_x"]
    offset = {half: params.offsets[half + "_x"] for half in "eo"}
    state = {"level_even": 0, "level_odd": 0, "h2": 0, "slide": 0, "position": 3, "ambiguous": False, "off": False,
             "search_winner": None, "search_best": 0.0, "search_second": 0.0}

    def errors(n):
        """Error signs and the judged samples of the bits n (d[n] = 1 and d[n-1] as the level expects)."""
        cursor = state["position"]
        y = values[n - start] - state["h2"] * params.h2_lsb * signs[n - 2]
        y -= state["slide"] * params.slide_lsb * signs[n - cursor]
        even = (n % 2 == 0) & (signs[n] > 0) & (signs[n - 1] > 0)
        odd = (n % 2 == 1) & (signs[n] > 0) & (signs[n - 1] < 0)
        trip = {half: state["level_" + name] * lsb + offset[half]
                for half, name in (("e", "even"), ("o", "odd"))}
        shift = {half: params.trip_shift(half + "_x", state["level_" + name])
                 for half, name in (("e", "even"), ("o", "odd"))}
        level = np.where(n % 2 == 0, trip["e"], trip["o"])
        level = level + np.where(signs[n - 1] > 0, np.where(n % 2 == 0, shift["e"], shift["o"]), 0.0)
        return np.sign(y - level), even, odd

    def step(n, slide):
        sign, even, odd = errors(n)
        judged = even | odd
        state["level_even"] += int(np.sign(sign[even].sum()))
        state["level_odd"] += int(np.sign(sign[odd].sum()))
        state["h2"] = int(np.clip(state["h2"] + np.sign((sign * signs[n - 2])[judged].sum()), -31, 31))
        if slide:
            correlation = (sign * signs[n - state["position"]])[judged].sum()
            state["slide"] = int(np.clip(state["slide"] + np.sign(correlation), -31, 31))

    n0 = start + 16
    for block in range(adapt_ui // BLOCK):
        step(np.arange(n0 + block * BLOCK, n0 + (block + 1) * BLOCK), False)
    n0 += adapt_ui

    # search over judged samples
    n = np.arange(n0, n0 + SEARCH_SAMPLES * 4)
    sign, even, odd = errors(n)
    judged = even | odd
    correlation = {p: float((sign * signs[n - p])[judged].sum()) for p in placement.LAGS}
    search = placement.place(correlation, polarity, floor, margin)
    state.update(ambiguous=search.ambiguous, off=search.off, search_winner=search.position,
                 search_best=search.best, search_second=search.second)
    placed = not (search.ambiguous or search.off)
    if placed:
        state["position"] = search.position
    n0 += SEARCH_SAMPLES * 4

    for block in range(track_ui // BLOCK):
        step(np.arange(n0 + block * BLOCK, n0 + (block + 1) * BLOCK), placed)
    return state


def codes_of(state, ctle_code):
    """Interface codes from a trained state, with the data slicers at +-h1 as gumtap_thresholds scales it."""
    h1 = ((state["level_even"] - state["level_odd"]) * H1_SCALE + 16) >> 5
    return {"ctle_code": ctle_code, "h2_code": state["h2"], "hs_code": state["slide"],
            "hs_pos": state["position"] - 3, "thr_e_x": state["level_even"], "thr_o_x": state["level_odd"],
            "thr_e_a": h1, "thr_e_b": -h1, "thr_o_a": h1, "thr_o_b": -h1,
            "cal_en": 0, "cal_force": 0}
