import pytest

from model import search_study


def cursors_with(lobes):
    """Cursor list from FIRST to 12 with the given {cursor: value} and zeros elsewhere."""
    return [lobes.get(k, 0.0) for k in range(search_study.FIRST, 13)]


def test_curvature_finds_the_centre_of_a_triplet():
    h = search_study.cancelled(cursors_with({4: 1.0, 5: -2.0, 6: 1.0}))
    winner, ratio = search_study.ranked(search_study.curvature(h))
    assert winner == 5
    assert ratio == pytest.approx(4 / 6)


def test_peak_excess_leaves_side_lobes_negative():
    h = search_study.cancelled(cursors_with({6: 1.0, 7: -2.0, 8: 1.0}))
    scores = search_study.peak_excess(h)
    assert scores[7] == pytest.approx(1.0)
    assert scores[6] == pytest.approx(-1.0) and scores[8] == pytest.approx(-1.0)
    assert search_study.ranked(scores) == (7, pytest.approx(0.0))   # a flat cursor scores 0


def test_larger_leading_lobe_wins_magnitude_in_both_orders():
    early = search_study.cancelled(cursors_with({4: 3.0, 5: -2.0}))
    late = search_study.cancelled(cursors_with({4: 2.0, 5: -3.0}))
    assert search_study.ranked(search_study.magnitude(early))[0] == 4
    assert search_study.ranked(search_study.magnitude(late))[0] == 5


def test_search_sees_h0_to_h2_cancelled():
    h = search_study.cancelled(cursors_with({0: 300.0, 1: -40.0, 2: -20.0, 3: 1.0}))
    assert (h[0], h[1], h[2], h[3]) == (0.0, 0.0, 0.0, 1.0)


def test_flat_scores_are_not_a_winner():
    assert search_study.ranked({3: 0.0, 4: 0.0})[1] == float("inf")


def test_short_cursor_list_fails():
    with pytest.raises(IndexError):
        search_study.cancelled([0.0] * 5)
