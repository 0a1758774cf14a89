import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "thmem.sp"
CELL = 0.08 / 512


def control_block():
    text = DECK.read_text()
    start = text.index(".control")
    return text[start:text.index(".endc", start) + len(".endc")]


def run_search(folder, trip_up_mv, trip_down_mv):
    """Run the bench's search on an ideal comparator whose trip follows the history. Returns the figures."""
    deck = [
        "* ideal comparator behind the thmem search",
        ".param vdd=1.8",
        ".param hist=0.15",
        ".param vtest=0",
        ".param tswitch=29.975n",
        f".param trip={{hist > 0 ? {trip_up_mv / 1000} : {trip_down_mv / 1000}}}",
        "Vdd vdd 0 {vdd}",
        "Vdif dif 0 pwl(0 {hist} {tswitch} {hist} {tswitch + 20p} {vtest})",
        "Bq q 0 v = v(dif) > {trip} ? v(vdd) : 0",
        "Rq q 0 1k",
        control_block(),
        ".end",
    ]
    (folder / "search.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"(?i)error|not available|zero length", log), log
    figures = dict(re.findall(r"(?m)^(trip_up_mv|trip_down_mv|memory_mv|search_runs) = (\S+)", log))
    assert len(figures) == 4, log
    return {name: float(value) for name, value in figures.items()}


def halving(trip_mv):
    """Nine halvings of +-40 mV on an ideal comparator, as the bench searched before."""
    low, high = -0.04, 0.04
    for _ in range(9):
        middle = (low + high) / 2
        if middle > trip_mv / 1000:
            high = middle
        else:
            low = middle
    return 500 * (low + high)


@pytest.mark.parametrize("trip_up_mv, trip_down_mv", [
    (11.70, 11.80),   # next cell up
    (11.80, 11.70),   # next cell down
    (11.70, 11.72),   # same cell
    (8.52, 11.48),    # about the 3 mV limit, up
    (12.42, 3.05),    # far down
    (-20.3, 33.3),    # far up
    (10.0, 45.0),     # above the window
    (10.0, -45.0),    # below the window
    (45.0, 10.0),     # first trip above the window
    (45.0, 45.0),
    (-45.0, -45.0),   # both below the window
    (-45.0, 10.0),
])
def test_search_matches_halving(tmp_path, trip_up_mv, trip_down_mv):
    figures = run_search(tmp_path, trip_up_mv, trip_down_mv)
    assert figures["trip_up_mv"] == pytest.approx(halving(trip_up_mv), abs=1e-3)
    assert figures["trip_down_mv"] == pytest.approx(halving(trip_down_mv), abs=1e-3)
    expected = abs(halving(trip_up_mv) - halving(trip_down_mv))
    assert figures["memory_mv"] == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("trip_up_mv, trip_down_mv, runs", [(11.70, 11.80, 11), (11.80, 11.70, 12),
                                                            (11.70, 11.72, 11)])
def test_close_trips_take_few_runs(tmp_path, trip_up_mv, trip_down_mv, runs):
    assert run_search(tmp_path, trip_up_mv, trip_down_mv)["search_runs"] == runs
