#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS = ("tt", "ss", "ff")
PERIOD = 2.5e-9  # clk400
DIVIDE = 4
CLOCKS = ("v(clk400)", "v(clk100)")
CAPTURES = tuple(f"v(rx_data{k})" for k in range(4)) + tuple(f"v(rx_err{k})" for k in range(4))


def supply(folder):
    """vdd of a corner's lane run, from the .param line of its header.spice."""
    path = folder / "header.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    found = re.findall(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{path} gives {len(found)} values of vdd")
    return float(found[0])


def check_period(edges, name, period):
    if edges.size < 3:
        raise MeasureError(f"{name} rises {edges.size} times")
    spread = np.abs(np.diff(edges) - period)
    if spread.max() > 0.02 * period:
        raise MeasureError(f"{name} period strays {spread.max() * 1e12:.1f} ps from {period * 1e9:g} ns")


def corner_timing(folder):
    """clk100 rise less the clk400 rise nearest to it, and capture crossings less the last falling
    clk400 edge, each as (least, largest) in seconds."""
    vdd = supply(folder)
    wave = measure.read_wrdata(folder / "lane.txt", CLOCKS + CAPTURES)
    time = wave["time"]
    level = vdd / 2

    # CLOCK OFFSET
    rise400 = measure.rising_edges(time, wave["v(clk400)"], level)
    rise100 = measure.rising_edges(time, wave["v(clk100)"], level)
    check_period(rise400, "clk400", PERIOD)
    check_period(rise100, "clk100", DIVIDE * PERIOD)
    nearest = rise400[np.abs(rise100[:, None] - rise400[None, :]).argmin(axis=1)]
    offsets = rise100 - nearest

    # CAPTURE LAUNCH
    # Captures start from the first falling clk400 edge, and every crossing must follow its
    # edge within one period.
    fall400 = measure.rising_edges(time, -wave["v(clk400)"], -level)
    delays = []
    for name in CAPTURES:
        moves, _ = measure.crossings(time, wave[name], level)
        moves = moves[moves > fall400[0]]
        launch = fall400[np.searchsorted(fall400, moves) - 1]
        delays.append(moves - launch)
    delays = np.concatenate(delays)
    if delays.size == 0:
        raise MeasureError(f"{folder}: no capture moves after the first falling clk400 edge")
    if delays.max() >= PERIOD:
        raise MeasureError(f"{folder}: a capture moves {delays.max() * 1e9:.3f} ns after its falling clk400 edge")
    return (offsets.min(), offsets.max()), (delays.min(), delays.max())


def lane_timing(run, corners=CORNERS):
    figures = {}
    for corner in corners:
        offset, launch = corner_timing(Path(run) / corner)
        figures[corner] = {"offset": offset, "launch": launch}
    return figures


def main():
    parser = argparse.ArgumentParser(description="clk400 to clk100 offset and capture launch delays of the lane")
    parser.add_argument("run", help="the lane bench's folder, holding tt, ss and ff")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args()
    try:
        figures = lane_timing(args.run, args.corners)
    except MeasureError as error:
        sys.exit(f"lane_timing: {error}")

    for corner, values in figures.items():
        print(f"{corner}: clk100 offset {values['offset'][0] * 1e9:.4f} to {values['offset'][1] * 1e9:.4f} ns, "
              f"capture launch {values['launch'][0] * 1e9:.4f} to {values['launch'][1] * 1e9:.4f} ns")
    offsets = [value for values in figures.values() for value in values["offset"]]
    launches = [value for values in figures.values() for value in values["launch"]]
    print(f"clk100_offset_min_ns = {min(offsets) * 1e9:.4f}")
    print(f"clk100_offset_max_ns = {max(offsets) * 1e9:.4f}")
    print(f"launch_min_ns = {min(launches) * 1e9:.4f}")
    print(f"launch_max_ns = {max(launches) * 1e9:.4f}")


if __name__ == "__main__":
    main()
