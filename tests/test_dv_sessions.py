import numpy as np
import pytest

from dv import sessions
from model.pulse import PRECURSORS


class StandInLink:
    """Link.from_file's result, reduced to what the link settings touch."""

    def __init__(self, echo=True):
        self.offsets = {"e_a": 0.0}
        self.extra = {}
        self.echo_cursor = 5 if echo else None
        self.echo = self.edge_echo = None
        if echo:
            self.echo = np.zeros(PRECURSORS + 13)
            for cursor, volts in ((0, -0.030), (1, 0.035), (4, 0.006), (5, -0.010), (6, 0.004)):
                self.echo[cursor + PRECURSORS] = volts
            # half as large at the clock edge, so that each instant's additions can be told apart
            self.edge_echo = self.echo / 2

    def add_cursor(self, k, volts, edge_volts=None):
        sample, edge = self.extra.get(k, (0.0, 0.0))
        self.extra[k] = (sample + volts, edge + (volts if edge_volts is None else edge_volts))

    def cursors(self, code):
        even = np.zeros(PRECURSORS + 13)
        even[PRECURSORS], even[PRECURSORS + 1] = 0.27, -0.007 + self.extra.get(1, (0.0, 0.0))[0]
        odd = even.copy()
        odd[PRECURSORS + 1] -= 0.002
        return even, odd


@pytest.fixture
def stand_in(monkeypatch):
    def from_file(path, echo_ui=5, pattern="prbs31", seed=1, noise=True):
        return StandInLink(echo_ui is not None)

    monkeypatch.setattr("model.link.Link.from_file", from_file)


def settings(**extra):
    return dict({"params": "p.json", "echo_ui": 5, "pattern": "prbs31", "seed": 1}, **extra)


def test_inverted_echo_mirrors_every_lobe_from_cursor_2(stand_in):
    link = sessions.make_link(settings(invert_echo=True))
    added = {k: volts for k, volts in link.extra.items() if any(volts)}
    assert added == {4: pytest.approx((-0.012, -0.006)), 5: pytest.approx((0.020, 0.010)),
                     6: pytest.approx((-0.008, -0.004))}


@pytest.mark.parametrize("share, added", [(1.0, 0.004), (0.8, 0.002), (0.5, -0.001)])
def test_leading_lobe_raised_to_its_share_of_the_centre(stand_in, share, added):
    link = sessions.make_link(settings(leading_share=share))
    assert link.extra == {4: pytest.approx((added, added / 2))}


def test_echo_changes_need_an_echo(stand_in):
    for extra in ({"invert_echo": True}, {"leading_share": 1.0}):
        with pytest.raises(ValueError, match="no echo"):
            sessions.make_link(settings(echo_ui=None, **extra))


def test_main_cursors_carry_the_added_h1(stand_in):
    link = sessions.make_link(settings(cursors=[[1, -0.045]]))
    cursors = sessions.main_cursors(link, 7)
    assert cursors["even"] == [pytest.approx(0.27), pytest.approx(-0.052)]
    assert cursors["odd"] == [pytest.approx(0.27), pytest.approx(-0.054)]
