#!/usr/bin/env python3
import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import link as model_link  # noqa: E402
from model import model_bench  # noqa: E402
from model import params as model_params  # noqa: E402
from model import pulse as model_pulse  # noqa: E402

FIRST = -model_pulse.PRECURSORS
CANDIDATES = range(3, 9)
CODES = (5, 6, 7)
NEGATIVE = -1            # like discontinuities: the echo's centre lobe is negative on a positive main cursor
SIDE_LOBE_SHARES = (0.8, 1.0)


# PLACEMENT RULES
def curvature(h, polarity=NEGATIVE):
    """The first rule: |2 h[p] - h[p-1] - h[p+1]|."""
    return {p: abs(2 * h[p] - h[p - 1] - h[p + 1]) for p in CANDIDATES}


def signed_curvature(h, polarity=NEGATIVE):
    """(2 h[p] - h[p-1] - h[p+1]) with the sign of the expected centre lobe."""
    return {p: polarity * (2 * h[p] - h[p - 1] - h[p + 1]) for p in CANDIDATES}


def gated_curvature(h, polarity=NEGATIVE):
    """The logic's rule: the signed curvature of a cursor with the expected sign, else 0, and never below 0."""
    signed = signed_curvature(h, polarity)
    return {p: max(signed[p], 0.0) if polarity * h[p] > 0 else 0.0 for p in CANDIDATES}


def peak_excess(h, polarity=NEGATIVE):
    """|h[p]| less the larger of its neighbours' magnitudes."""
    return {p: abs(h[p]) - max(abs(h[p - 1]), abs(h[p + 1])) for p in CANDIDATES}


def magnitude(h, polarity=NEGATIVE):
    return {p: abs(h[p]) for p in CANDIDATES}


RULES = {"curvature": curvature, "signed": signed_curvature, "gated": gated_curvature,
         "peak_excess": peak_excess, "magnitude": magnitude}


def ranked(scores):
    """Winner, runner-up over winner and the winner's score; no winner (None) when no score is above 0."""
    order = sorted(scores, key=lambda p: -scores[p])
    best, second = scores[order[0]], scores[order[1]]
    if not best > 0:
        return None, float("inf"), max(best, 0.0)
    return order[0], second / best, best


def cancelled(cursors):
    """Cursors 0 to 12 as the search sees them: h0 and h1 taken by the levels, h2 by its tap."""
    if len(cursors) < 13 - FIRST:
        raise ValueError(f"{len(cursors)} cursors do not reach cursor 12")
    h = {k: float(cursors[k - FIRST]) for k in range(0, 13)}
    if not all(np.isfinite(list(h.values()))):
        raise ValueError("a cursor is not a number")
    h[0] = h[1] = h[2] = 0.0
    return h


def lobes(echo, cursor):
    """Leading, centre and trailing lobe of the echo alone around its centre cursor."""
    return tuple(float(echo[k - FIRST]) for k in (cursor - 1, cursor, cursor + 1))


def leading_share(echo, cursor):
    """Leading lobe over the centre lobe, both as magnitudes."""
    leading, centre, _ = lobes(echo, cursor)
    if centre == 0:
        raise ValueError(f"the echo has no centre lobe at cursor {cursor}")
    return abs(leading / centre)


def raised_leading_lobe(cursors, echo, cursor, share):
    """Cursors with the echo's leading lobe raised (or lowered) to share of its centre, opposite in sign."""
    leading, centre, _ = lobes(echo, cursor)
    raised = np.array(cursors, dtype=float)
    raised[cursor - 1 - FIRST] += -np.sign(centre) * share * abs(centre) - leading
    return raised


# FIGURES
def floor_margin(echo_scores, plain_score):
    """Smallest echo score over the no-echo winner's score: infinite when nothing wins without echo,
    0 when an echo does not score at all."""
    if not echo_scores:
        raise ValueError("no echo placement to size a floor from")
    smallest = min(echo_scores)
    if smallest <= 0:
        return 0.0
    return smallest / plain_score if plain_score > 0 else float("inf")


def worst_ratio(rows):
    """Largest runner-up over winner among the placements that landed on the echo's cursor."""
    ratios = [ratio for hit, ratio in rows if hit]
    return max(ratios) if ratios else float("inf")


# STUDY
def study(params, ports, code, polarity=NEGATIVE):
    """Every rule on each placement, on its leading lobe raised to each SIDE_LOBE_SHARES, and on no echo."""
    rows = []
    for placement in model_bench.PLACEMENTS:
        with_echo, without = ports[placement]
        phase, pair = model_bench.cursor_pair(params, code, with_echo)
        _, base = model_bench.cursor_pair(params, code, without, phase)
        echo = pair[0] - base[0]
        cursor = model_link.echo_cursor_of(echo, FIRST)
        ranks = {name: ranked(rule(cancelled(pair[0]), polarity)) for name, rule in RULES.items()}
        stressed = {share: {name: ranked(rule(cancelled(raised_leading_lobe(pair[0], echo, cursor, share)), polarity))[0]
                            for name, rule in RULES.items()}
                    for share in SIDE_LOBE_SHARES}
        own = {name: rule(cancelled(pair[0]), polarity)[cursor] for name, rule in RULES.items()}
        rows.append({"placement": placement, "cursor": cursor, "lobes": lobes(echo, cursor),
                     "leading_share": leading_share(echo, cursor), "ranks": ranks, "own": own,
                     "stressed": stressed})
    _, plain = model_bench.cursor_pair(params, code, ports[None])
    plain_ranks = {name: ranked(rule(cancelled(plain[0]), polarity)) for name, rule in RULES.items()}
    return rows, plain_ranks, plain[0]


def summary(rows, plain_ranks):
    """Per rule: hits, worst ratio of a hit, floor margin, side lobes placed under the raised leading lobes.

    The floor margin compares the score of each echo's own cursor, which is what a floor must let
    through, with the no-echo winner's score.
    """
    figures = {}
    for name in RULES:
        hits = [row["ranks"][name][0] == row["cursor"] for row in rows]
        side = sum(winner in (row["cursor"] - 1, row["cursor"] + 1)
                   for row in rows for winner in (row["stressed"][share][name] for share in SIDE_LOBE_SHARES))
        scores = [row["own"][name] for row in rows]
        figures[name] = {
            "hits": sum(hits),
            "worst_ratio": worst_ratio(list(zip(hits, (row["ranks"][name][1] for row in rows)))),
            "smallest_echo": min(scores),
            "plain": plain_ranks[name][2],
            "floor_margin": floor_margin(scores, plain_ranks[name][2]),
            "side_lobes": side,
        }
    return figures


def report(params, code, rows, plain_ranks, plain):
    print(f"corner {params.corner}, CTLE code {code}")
    print("  no echo, cursors 2 to 12 (mV): " + " ".join(f"{plain[k - FIRST] * 1e3:.1f}" for k in range(2, 13)))
    for row in rows:
        text = " ".join(f"{value * 1e3:.1f}" for value in row["lobes"])
        text = (f"  echo at {row['placement']}: cursor {row['cursor']}, lobes {text} mV, "
                f"leading over centre {row['leading_share']:.2f};")
        for name, (winner, ratio, score) in row["ranks"].items():
            text += f" {name} {winner} ({ratio:.2f}, {score * 1e3:.1f} mV)"
        for share in SIDE_LOBE_SHARES:
            text += f"; leading lobe at {share:.1f}: " + " ".join(str(row["stressed"][share][name]) for name in RULES)
        print(text)
    text = "  no echo:"
    for name, (winner, ratio, score) in plain_ranks.items():
        text += f" {name} {winner} ({ratio:.2f}, {score * 1e3:.1f} mV)"
    print(text)
    for name, figure in summary(rows, plain_ranks).items():
        print(f"  {name}: hits {figure['hits']} of {len(rows)}, worst ratio of a hit {figure['worst_ratio']:.2f}, "
              f"no echo {figure['plain'] * 1e3:.2f} mV against smallest echo {figure['smallest_echo'] * 1e3:.2f} mV "
              f"(x{figure['floor_margin']:.1f}), side lobes placed with the leading lobe raised {figure['side_lobes']}")


# LOW-FREQUENCY EQUALISER
def with_low_frequency_zero(params, zero_hz, ratio):
    """Front end followed by an ideal zero at zero_hz and a pole ratio times higher, unity at high frequency."""
    original = params.front_end

    def front_end(code, half="even"):
        transfer, impedance = original(code, half)
        f = np.asarray(params.grid())
        return transfer * (1 + 1j * f / zero_hz) / (1 + 1j * f / (zero_hz * ratio)), impedance

    params.front_end = front_end
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description="placement rules on the model's cursors, each placement and no echo")
    parser.add_argument("params", nargs="+", type=Path, help="model parameter files (make model-params)")
    parser.add_argument("--codes", type=int, nargs="+", default=list(CODES), help="CTLE codes")
    parser.add_argument("--positive", action="store_true", help="expect a positive centre lobe")
    parser.add_argument("--lf-zero", type=float, help="add an ideal low-frequency zero at this frequency (Hz)")
    parser.add_argument("--lf-ratio", type=float, default=1.3, help="pole over zero of that equaliser")
    args = parser.parse_args(argv)
    if any(code not in model_params.CODES for code in args.codes):
        parser.error("CTLE codes run from 0 to 7")
    polarity = 1 if args.positive else NEGATIVE
    sets = []
    for path in args.params:
        try:
            sets.append(model_params.Params.load(path))
        except model_params.ParamsError as error:
            print(f"search study: {error}", file=sys.stderr)
            return 1
    with tempfile.TemporaryDirectory(prefix="search_study_") as folder:
        ports = model_bench.channel_ports(folder)
        for params in sets:
            if args.lf_zero:
                with_low_frequency_zero(params, args.lf_zero, args.lf_ratio)
            for code in args.codes:
                rows, plain_ranks, plain = study(params, ports, code, polarity)
                report(params, code, rows, plain_ranks, plain)
    return 0


if __name__ == "__main__":
    sys.exit(main())
