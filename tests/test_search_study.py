import pytest

from model import search_study


def cursors_with(lobes):
    """Cursor list from FIRST to 12 with the given {cursor: value} and zeros elsewhere."""
    return [lobes.get(k, 0.0) for k in range(search_study.FIRST, 13)]


def seen(lobes):
    return search_study.cancelled(cursors_with(lobes))


# RULES
def test_curvature_finds_the_centre_of_a_triplet():
    winner, ratio, score = search_study.ranked(search_study.curvature(seen({4: 1.0, 5: -2.0, 6: 1.0})))
    assert (winner, score) == (5, pytest.approx(6.0))
    assert ratio == pytest.approx(4 / 6)


def test_signed_curvature_known_answer():
    scores = search_study.signed_curvature(seen({4: 1.0, 5: -2.0, 6: 1.0}))
    assert scores[5] == pytest.approx(6.0)
    assert scores[4] == pytest.approx(-4.0) and scores[6] == pytest.approx(-4.0)
    assert search_study.ranked(scores) == (5, pytest.approx(1 / 6), pytest.approx(6.0))


def test_signed_curvature_follows_the_polarity():
    positive = seen({4: -1.0, 5: 2.0, 6: -1.0})
    assert search_study.ranked(search_study.signed_curvature(positive, 1))[0] == 5
    assert search_study.ranked(search_study.signed_curvature(positive, -1))[0] in (4, 6)


def test_gated_curvature_never_places_a_larger_side_lobe():
    # the leading lobe is 1.5 times the centre, and the old rule scores both alike
    h = seen({4: 3.0, 5: -2.0, 6: 1.0})
    assert search_study.curvature(h)[4] == pytest.approx(search_study.curvature(h)[5])
    scores = search_study.gated_curvature(h)
    assert scores[5] == pytest.approx(8.0)
    assert scores[4] == 0.0 and scores[6] == 0.0
    assert search_study.ranked(scores) == (5, pytest.approx(0.0), pytest.approx(8.0))


def test_gate_drops_a_valley_between_lobes_of_the_other_sign():
    h = seen({3: 2.0, 4: 0.1, 5: 2.0})
    assert search_study.signed_curvature(h)[4] == pytest.approx(3.8)
    assert search_study.gated_curvature(h)[4] == 0.0


def test_gated_curvature_is_never_negative():
    scores = search_study.gated_curvature(seen({4: -3.0, 5: -1.0, 6: -3.0}))
    assert scores[5] == 0.0
    assert search_study.ranked({p: 0.0 for p in scores}) == (None, float("inf"), 0.0)


def test_peak_excess_leaves_side_lobes_negative():
    scores = search_study.peak_excess(seen({6: 1.0, 7: -2.0, 8: 1.0}))
    assert scores[7] == pytest.approx(1.0)
    assert scores[6] == pytest.approx(-1.0) and scores[8] == pytest.approx(-1.0)
    assert search_study.ranked(scores)[:2] == (7, pytest.approx(0.0))


def test_search_sees_h0_to_h2_cancelled():
    h = seen({0: 300.0, 1: -40.0, 2: -20.0, 3: 1.0})
    assert (h[0], h[1], h[2], h[3]) == (0.0, 0.0, 0.0, 1.0)


# ECHO LOBES
def test_leading_share_and_raised_leading_lobe():
    echo = cursors_with({4: 1.0, 5: -4.0, 6: 0.5})
    assert search_study.lobes(echo, 5) == (1.0, -4.0, 0.5)
    assert search_study.leading_share(echo, 5) == pytest.approx(0.25)
    total = cursors_with({0: 100.0, 4: 2.0, 5: -3.0})
    raised = search_study.raised_leading_lobe(total, echo, 5, 0.8)
    assert raised[4 - search_study.FIRST] == pytest.approx(2.0 + 3.2 - 1.0)
    assert raised[5 - search_study.FIRST] == pytest.approx(-3.0)


def test_echo_without_centre_fails():
    with pytest.raises(ValueError):
        search_study.leading_share(cursors_with({4: 1.0}), 5)


# FIGURES
@pytest.mark.parametrize("scores", [[30.0, 20.0, 25.0], [25.0, 20.0, 30.0]])
def test_floor_margin_takes_the_smallest_echo_in_any_order(scores):
    assert search_study.floor_margin(scores, 5.0) == pytest.approx(4.0)
    assert search_study.floor_margin(scores, 0.0) == float("inf")
    assert search_study.floor_margin(scores + [-1.0], 5.0) == 0.0


@pytest.mark.parametrize("rows", [[(True, 0.2), (True, 0.6), (False, 0.95)],
                                  [(False, 0.95), (True, 0.6), (True, 0.2)]])
def test_worst_ratio_takes_the_largest_of_the_hits_in_any_order(rows):
    assert search_study.worst_ratio(rows) == pytest.approx(0.6)


def test_summary_counts_hits_and_side_lobes():
    row = {"cursor": 5, "ranks": {name: (5, 0.5, 10.0) for name in search_study.RULES},
           "own": {name: 10.0 for name in search_study.RULES},
           "stressed": {share: {name: 4 if name == "curvature" else 5 for name in search_study.RULES}
                        for share in search_study.SIDE_LOBE_SHARES}}
    plain = {name: (3, 0.1, 2.0) for name in search_study.RULES}
    figures = search_study.summary([row, dict(row, cursor=6)], plain)
    assert figures["gated"]["hits"] == 1
    assert figures["gated"]["floor_margin"] == pytest.approx(5.0)
    # 4 is next to 5 but not to 6, and 5 is next to 6
    assert figures["curvature"]["side_lobes"] == len(search_study.SIDE_LOBE_SHARES)
    assert figures["gated"]["side_lobes"] == len(search_study.SIDE_LOBE_SHARES)


# GARBLED INPUT
def test_floor_margin_needs_an_echo():
    with pytest.raises(ValueError):
        search_study.floor_margin([], 1.0)


def test_short_cursor_list_fails():
    with pytest.raises(ValueError):
        search_study.cancelled([0.0] * 5)


def test_cursor_that_is_not_a_number_fails():
    with pytest.raises(ValueError):
        search_study.cancelled(cursors_with({4: float("nan")}))


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    assert search_study.main([str(tmp_path / "missing.json")]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{not json")
    assert search_study.main([str(garbled)]) == 1


def test_codes_outside_the_ctle_fail(tmp_path):
    with pytest.raises(SystemExit):
        search_study.main([str(tmp_path / "any.json"), "--codes", "8"])


def test_larger_leading_lobe_wins_magnitude_in_both_orders():
    assert search_study.ranked(search_study.magnitude(seen({4: 3.0, 5: -2.0})))[0] == 4
    assert search_study.ranked(search_study.magnitude(seen({4: 2.0, 5: -3.0})))[0] == 5
