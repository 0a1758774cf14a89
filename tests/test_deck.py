import sys
import threading
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import deck  # noqa: E402
from deck import CLOCK, EDGE, Step  # noqa: E402
from measure import MeasureError  # noqa: E402


# OPERATING POINT
def test_operating_point_real_and_false():
    deck.check_operating_point("front end", 0.935, (1.519, 1.52), 6.7e-3)
    with pytest.raises(MeasureError, match="front end: false operating point"):
        deck.check_operating_point("front end", 0.030, (1.519, 1.52), 0.19)
    with pytest.raises(MeasureError, match="summer common mode 1"):
        deck.check_operating_point("lane", 0.935, (1.519, 1.79), 6.7e-3)
    with pytest.raises(KeyError):
        deck.check_operating_point("unknown deck", 0.935, (), 6.7e-3)


def test_operating_point_pads_window():
    deck.check_operating_point("lane", 0.966, (1.37, 1.37), 9.3e-3, 1.102)
    with pytest.raises(MeasureError, match="pad common mode"):
        deck.check_operating_point("lane", 0.966, (1.37, 1.37), 9.3e-3, 0.086)


# DECK TEXT
class Files:
    header, netlist = Path("header.spice"), Path("cells.spice")


def test_deck_head_stepping():
    source = deck.deck_head(Files(), "deck", "rx_lane.spice")
    gmin = deck.deck_head(Files(), "deck", "rx_lane.spice", stepping="gmin stepping")
    assert source.splitlines()[0] == "* deck"
    assert ".include rx_lane.spice" in source
    assert ".options bypass=1 gminsteps=0" in source.splitlines()
    assert ".options bypass=1" in gmin.splitlines() and "gminsteps" not in gmin
    with pytest.raises(KeyError):
        deck.deck_head(Files(), "deck", stepping="newton")


def test_single_clock_stays_off_the_grid():
    line = deck.clock_source("ck", 2e-9, 1.8).splitlines()[0]
    delay, rise, fall, width, period = map(float, line[line.index("pulse(") + 6:line.index(")")].split()[2:])
    assert delay + rise / 2 == pytest.approx(2e-9, abs=1e-18) and period == pytest.approx(CLOCK)
    assert width - (CLOCK / 2 - (EDGE + 1.3e-15)) == pytest.approx(0.7e-15, abs=1e-18)


def test_printed_takes_exactly_the_count():
    output = "v(vbn) = 9.35e-01\nx = 2\n  v(vbn) = 9.40e-01\n"
    assert deck.printed(output, "v(vbn)", 2) == pytest.approx([0.935, 0.940])
    with pytest.raises(MeasureError):
        deck.printed(output, "v(vbn)", 1)
    with pytest.raises(MeasureError):
        deck.printed("v(vbn) = nan(ind)x\n", "v(vbn)", 1)


# STEPS SIDE BY SIDE
def test_steps_pass_their_results_on():
    results = deck.run_steps([
        Step("sum", lambda done: done["two"] + done["three"], ["two", "three"]),
        Step("two", lambda done: 2),
        Step("three", lambda done: 3),
        Step("square", lambda done: done["sum"] ** 2, ["sum"]),
    ])
    assert results == {"two": 2, "three": 3, "sum": 5, "square": 25}


def test_steps_start_in_list_order_once_their_needs_are_met():
    order = []

    def step(name, needs=()):
        return Step(name, lambda done: order.append(name), needs)

    deck.run_steps([step("chain 2", ["chain 1"]), step("side"), step("chain 1"), step("chain 3", ["chain 2"]),
                    step("late")], workers=1)
    assert order == ["side", "chain 1", "chain 2", "chain 3", "late"]


def test_steps_run_side_by_side_up_to_the_count():
    # Two steps must meet at the barrier, so they can only end if the count lets both run at once.
    meeting, lock = threading.Barrier(2, timeout=10), threading.Lock()
    running, most = [0], [0]

    def step(done):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        meeting.wait()
        with lock:
            running[0] -= 1

    deck.run_steps([Step(f"run {index}", step) for index in range(6)], workers=2)
    assert most[0] == 2


def test_a_failed_step_stops_the_rest():
    started = []

    def fail(done):
        raise deck.SimulationError("ngspice failed on taps")

    with pytest.raises(deck.SimulationError, match="taps"):
        deck.run_steps([Step("taps", fail), Step("slicers", lambda done: started.append("slicers"), ["taps"]),
                        Step("memory", lambda done: started.append("memory"), ["taps"])], workers=1)
    assert started == []


@pytest.mark.parametrize("steps, workers", [
    ([Step("a", lambda done: 1, ["missing"])], 2),
    ([Step("a", lambda done: 1), Step("a", lambda done: 2)], 2),
    ([Step("a", lambda done: 1, ["b"]), Step("b", lambda done: 1, ["a"])], 2),
    ([Step("a", lambda done: 1)], 0),
])
def test_steps_that_cannot_all_run_fail(steps, workers):
    with pytest.raises(ValueError):
        deck.run_steps(steps, workers)


# COMMAND BENCH ARGUMENTS
def test_bench_setup_makes_its_folder(tmp_path):
    parser = deck.bench_parser()
    args = parser.parse_args(["--header", "h.spice", "--netlist", "n.spice", "--dir", str(tmp_path / "run"),
                              "--vdd", "1.71", "--corner", "ss"])
    setup = deck.bench_setup(parser, args, ["a.spice"])
    assert setup.folder.is_dir() and setup.vdd == 1.71 and setup.levels == ["a.spice"] and args.corner == "ss"


def test_bench_setup_needs_the_signoff_files(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    parser = deck.bench_parser()
    args = parser.parse_args(["--header", "h.spice", "--dir", str(tmp_path)])
    with pytest.raises(SystemExit):
        deck.bench_setup(parser, args)
