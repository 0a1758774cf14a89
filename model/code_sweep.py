#!/usr/bin/env python3
import argparse
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import model_bench  # noqa: E402
from model import params as model_params  # noqa: E402
from model import pulse as model_pulse  # noqa: E402

FIRST = -model_pulse.PRECURSORS


def placements(params, code, ports):
    """Echo's cursor and size, the rule's winner on the cursors and the Python LMS placement, per channel."""
    rows = []
    for placement in model_bench.PLACEMENTS:
        pair, edge, echo, cursor = model_bench.echo_alone(params, code, ports, placement)
        winner, ratio = model_bench.search_ratio(pair[0], FIRST)
        placed, state = model_bench.lms_placement(params, code, edge)
        rows.append((placement, cursor, echo[cursor - FIRST], winner, ratio, placed, state))
    phase, plain = model_bench.cursor_pair(params, code, ports[None])
    winner, ratio = model_bench.search_ratio(plain[0], FIRST)
    placed, state = model_bench.lms_placement(params, code, model_bench.edge_pair(params, code, ports[None], phase))
    rows.append((None, None, 0.0, winner, ratio, placed, state))
    return rows


def report(params, sweep, code, rows):
    print(f"corner = {params.corner}")
    model_bench.print_sweep(sweep)
    print(f"placement_code = {code}")
    for placement, cursor, size, winner, ratio, placed, state in rows:
        name = "no_echo" if placement is None else f"echo{placement}"
        if placement is not None:
            print(f"{name}_cursor = {cursor}")
            print(f"{name}_mv = {size * 1e3:.2f}")
        print(f"{name}_search_winner = {winner or 0}")
        print(f"{name}_search_ratio = {ratio:.3f}")
        print(f"{name}_lms_placed = {placed or 0}")
        print(f"{name}_lms_winner = {state['search_winner'] or 0}")
        print(f"{name}_lms_best = {state['search_best']:.0f}")
        print(f"{name}_lms_second = {state['search_second']:.0f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="CTLE code sweep and Python LMS placements from parameter files")
    parser.add_argument("params", nargs="+", type=Path, help="model parameter files (make model-params)")
    parser.add_argument("--code", type=int, action="append",
                        help="also place the echoes at this code (repeatable; the bring-up code always)")
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory(prefix="code_sweep_") as folder:
        ports = model_bench.channel_ports(folder)
        nominal = model_pulse.channel_port(model_pulse.channel_text(None, True, folder), folder)
        for path in args.params:
            params = model_params.Params.load(path)
            sweep = model_bench.code_sweep(params, nominal, ports)
            code, _ = model_bench.bring_up_code(sweep)
            for each in [code] + [c for c in args.code or [] if c != code]:
                if each not in sweep:
                    raise SystemExit(f"code {each} was not swept")
                report(params, sweep, each, placements(params, each, ports))
    return 0


if __name__ == "__main__":
    sys.exit(main())
