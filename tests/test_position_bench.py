import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import position_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

RIGHT = [[3, 1], [4, 1], [5, 1], [6, 1], [7, 1], [8, 1]]


def test_right_map_has_no_errors():
    assert position_bench.position_map_errors(RIGHT) == 0


def test_map_shifted_by_one_counts_every_position():
    # the slide_mux_decode fault: hs_pos k selects cursor k + 2, hs_pos 0 wraps to 8
    shifted = [[8, 1], [3, 1], [4, 1], [5, 1], [6, 1], [7, 1]]
    assert position_bench.position_map_errors(shifted) == 6


@pytest.mark.parametrize("position", [0, 5])
def test_sign_flip_counts(position):
    flipped = [list(entry) for entry in RIGHT]
    flipped[position][1] = -1
    assert position_bench.position_map_errors(flipped) == 1


def test_two_swapped_positions_count_two():
    swapped = [[3, 1], [5, 1], [4, 1], [6, 1], [7, 1], [8, 1]]
    assert position_bench.position_map_errors(swapped) == 2


@pytest.mark.parametrize("garbled", [
    None,
    RIGHT[:5],
    RIGHT + [[9, 1]],
    [],
    [[3, 1], [4], [5, 1], [6, 1], [7, 1], [8, 1]],
    [[3, 1], [4, 0], [5, 1], [6, 1], [7, 1], [8, 1]],
    [[3, 1], [4.5, 1], [5, 1], [6, 1], [7, 1], [8, 1]],
    [[3, 1], None, [5, 1], [6, 1], [7, 1], [8, 1]],
])
def test_short_or_garbled_map_fails(garbled):
    with pytest.raises(MeasureError):
        position_bench.position_map_errors(garbled)
