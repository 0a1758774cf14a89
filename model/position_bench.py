#!/usr/bin/env python3
import numbers
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402
import deck  # noqa: E402
from measure import MeasureError  # noqa: E402

FIRST_CURSOR = 3
POSITIONS = 6


def position_map_errors(position_map):
    """Number of hs_pos whose [cursor, sign] is not [hs_pos + 3, +1]."""
    if position_map is None or len(position_map) != POSITIONS:
        raise MeasureError(f"the position map {position_map!r} does not hold {POSITIONS} entries")
    errors = 0
    for position, entry in enumerate(position_map):
        try:
            cursor, sign = entry
        except (TypeError, ValueError) as error:
            raise MeasureError(f"position {position}: {entry!r} is not [cursor, sign]") from error
        if isinstance(cursor, bool) or not isinstance(cursor, numbers.Integral) or sign not in (1, -1):
            raise MeasureError(f"position {position}: {entry!r} is not [cursor, sign]")
        errors += [cursor, sign] != [position + FIRST_CURSOR, 1]
    return errors


# MAIN
def main(argv=None):
    parser = deck.bench_parser()
    args = parser.parse_args(argv)
    setup = deck.bench_setup(parser, args)

    # The map is read at the CTLE's common mode, as the model's block simulations read it.
    _, _, setup.common, setup.ctle_common = blocks.tap_steps(setup)
    position_map = blocks.position_map(setup, setup.ctle_common)
    print(f"ctle_common_v = {setup.ctle_common:.4f}")
    for position, (cursor, sign) in enumerate(position_map):
        print(f"position_{position}_cursor = {cursor * sign}")
    print(f"position_map_errors = {position_map_errors(position_map)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (deck.SimulationError, MeasureError) as error:
        print(f"position bench failed: {error}", file=sys.stderr)
        sys.exit(1)
