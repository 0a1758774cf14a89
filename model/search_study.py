#!/usr/bin/env python3
import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import model_bench  # noqa: E402
from model import params as model_params  # noqa: E402
from model import pulse as model_pulse  # noqa: E402

FIRST = -model_pulse.PRECURSORS
CANDIDATES = range(3, 9)


# PLACEMENT RULES
def curvature(h):
    """The logic's rule: |2 h[p] - h[p-1] - h[p+1]|."""
    return {p: abs(2 * h[p] - h[p - 1] - h[p + 1]) for p in CANDIDATES}


def peak_excess(h):
    """|h[p]| less the larger of its neighbours' magnitudes."""
    return {p: abs(h[p]) - max(abs(h[p - 1]), abs(h[p + 1])) for p in CANDIDATES}


def magnitude(h):
    return {p: abs(h[p]) for p in CANDIDATES}


RULES = {"curvature": curvature, "peak_excess": peak_excess, "magnitude": magnitude}


def ranked(scores):
    """Winner, and runner-up over winner (1 or more when the winner does not stand out)."""
    order = sorted(scores, key=lambda p: -scores[p])
    best, second = scores[order[0]], scores[order[1]]
    return order[0], (second / best if best > 0 else float("inf"))


def cancelled(cursors):
    """Cursors 0 to 12 as the search sees them: h0 and h1 taken by the levels, h2 by its tap."""
    h = {k: float(cursors[k - FIRST]) for k in range(0, 13)}
    h[0] = h[1] = h[2] = 0.0
    return h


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


# STUDY
def study(params, ports, code):
    rows = []
    for placement in model_bench.PLACEMENTS:
        with_echo, without = ports[placement]
        phase, pair = model_bench.cursor_pair(params, code, with_echo)
        _, base = model_bench.cursor_pair(params, code, without, phase)
        echo = pair[0] - base[0]
        cursor = max(range(2, 11), key=lambda k: abs(echo[k - FIRST]))
        lobes = [echo[k - FIRST] for k in (cursor - 1, cursor, cursor + 1)]
        h = cancelled(pair[0])
        rows.append((placement, cursor, lobes, {name: ranked(rule(h)) for name, rule in RULES.items()}))
    _, plain = model_bench.cursor_pair(params, code, ports[None])
    h = cancelled(plain[0])
    rows.append((None, None, None, {name: ranked(rule(h)) for name, rule in RULES.items()}))
    return rows, plain[0]


def report(params, rows, plain, code):
    print(f"corner {params.corner}, CTLE code {code}")
    print("no echo, cursors 2 to 12 (mV): " + " ".join(f"{plain[k - FIRST] * 1e3:.1f}" for k in range(2, 13)))
    for placement, cursor, lobes, ranks in rows:
        name = "no echo" if placement is None else f"echo at {placement}"
        text = "" if lobes is None else (f" cursor {cursor}, lobes " + " ".join(f"{v * 1e3:.1f}" for v in lobes)
                                         + f" mV, leading over centre {abs(lobes[0] / lobes[1]):.2f};")
        text += "".join(f" {rule} {winner} ({ratio:.2f})" for rule, (winner, ratio) in ranks.items())
        print(f"  {name}:{text}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="placement rules on the model's cursors, each placement and no echo")
    parser.add_argument("params", nargs="+", type=Path, help="model parameter files (make model-params)")
    parser.add_argument("--code", type=int, help="CTLE code (default: each file's bring-up code)")
    parser.add_argument("--lf-zero", type=float, help="add an ideal low-frequency zero at this frequency (Hz)")
    parser.add_argument("--lf-ratio", type=float, default=1.3, help="pole over zero of that equaliser")
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory(prefix="search_study_") as folder:
        ports = model_bench.channel_ports(folder)
        for path in args.params:
            params = model_params.Params.load(path)
            if args.lf_zero:
                with_low_frequency_zero(params, args.lf_zero, args.lf_ratio)
            code = params.bring_up_code if args.code is None else args.code
            rows, plain = study(params, ports, code)
            report(params, rows, plain, code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
