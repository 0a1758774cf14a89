import math
from collections import namedtuple

CANDIDATES = range(3, 9)
LAGS = range(2, 10)
POLARITY = -1            # like discontinuities give a negative centre lobe

Placement = namedtuple("Placement", "position ambiguous best second scores")


def place(correlations, polarity=POLARITY, floor=0.0, margin=0.0):
    """Sliding-tap cursor from the correlations c(2) to c(9), ranked as the logic's search ranks them.

    A candidate p of 3 to 8 is eligible only when c(p) has the expected polarity, and it scores
    polarity x (2 c(p) - c(p-1) - c(p+1)). Ineligible candidates and negative scores count as zero.
    The highest score wins, the earlier cursor on a tie. The search is ambiguous unless the
    winner's score exceeds floor and leads the runner-up's by at least margin. position is None
    when no candidate scores above zero.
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

    scores = {}
    for p in CANDIDATES:
        eligible = polarity * c[p] > 0
        score = polarity * (2 * c[p] - c[p - 1] - c[p + 1])
        scores[p] = max(score, 0.0) if eligible else 0.0
    order = sorted(CANDIDATES, key=lambda p: (-scores[p], p))
    best, second = scores[order[0]], scores[order[1]]
    position = order[0] if best > 0 else None
    ambiguous = not best > floor or best - second < margin
    return Placement(position, ambiguous, best, second, scores)


def place_cursors(h, first, polarity=POLARITY, floor=0.0, margin=0.0):
    """place() on pulse cursors as the search sees them after ADAPT, with h2 cancelled by its tap.

    h[i] is cursor first + i.
    """
    if first > 2 or len(h) + first <= LAGS[-1]:
        raise ValueError("the cursors do not span 2 to 9")
    values = {lag: h[lag - first] for lag in LAGS}
    values[2] = 0.0
    return place(values, polarity, floor, margin)
