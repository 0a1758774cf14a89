import math
from collections import namedtuple

CANDIDATES = range(3, 9)
LAGS = range(2, 10)
POLARITY = -1            # like discontinuities give a negative centre lobe

Placement = namedtuple("Placement", "position ambiguous off best second scores")


def place(correlations, polarity=POLARITY, floor=0.0, margin=0.0, tied=()):
    """Sliding-tap cursor from the correlations c(2) to c(9), ranked and judged as the logic's search does.

    A candidate p of 3 to 8 is eligible only when c(p) has the expected polarity, and it scores
    polarity x (2 c(p) - c(p-1) - c(p+1)). Ineligible candidates and negative scores count as zero.
    The highest score wins, the earlier cursor on a tie, and position is that winner, or None when
    no candidate scores above zero. tied holds the lags that share their decisions with another
    lag on the judged samples. The search ends in one of three ways:

    - ambiguous: the winner is tied, or it reaches floor and leads the runner-up by less than margin;
    - off: nothing scored, or the winner is untied and under floor, so the tap stays off;
    - placed on position otherwise.
    """
    if polarity not in (-1, 1):
        raise ValueError(f"polarity {polarity!r} is not +1 or -1")
    for name, value in (("floor", floor), ("margin", margin)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"{name} {value!r} is not a finite count of zero or more")
    try:
        c = {lag: float(correlations[lag]) for lag in LAGS}
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise ValueError(f"the search needs a number at every lag of 2 to 9 ({error!r})") from error
    if not all(math.isfinite(value) for value in c.values()):
        raise ValueError("a correlation is not finite")
    tied = set(tied)
    if not tied <= set(LAGS):
        raise ValueError(f"tied lags {sorted(tied)!r} are not within 2 to 9")

    scores = {}
    for p in CANDIDATES:
        eligible = polarity * c[p] > 0
        score = polarity * (2 * c[p] - c[p - 1] - c[p + 1])
        scores[p] = max(score, 0.0) if eligible else 0.0
    order = sorted(CANDIDATES, key=lambda p: (-scores[p], p))
    best, second = scores[order[0]], scores[order[1]]
    position = order[0] if best > 0 else None
    winner_tied = position in tied
    under_floor = best < floor
    ambiguous = position is not None and (winner_tied or (not under_floor and best - second < margin))
    off = position is None or (under_floor and not winner_tied)
    return Placement(position, ambiguous, off, best, second, scores)


def place_cursors(h, first, polarity=POLARITY, floor=0.0, margin=0.0):
    """place() on pulse cursors as the search sees them after ADAPT, with h2 cancelled by its tap.

    h[i] is cursor first + i.
    """
    if first > 2 or len(h) + first <= LAGS[-1]:
        raise ValueError("the cursors do not span 2 to 9")
    values = {lag: h[lag - first] for lag in LAGS}
    values[2] = 0.0
    return place(values, polarity, floor, margin)
