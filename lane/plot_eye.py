#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "channel"))
import driver  # noqa: E402
import measure  # noqa: E402

UI = driver.BIT_PERIOD
SUMMERS = {"even": ("v(xlane.xeven.sump)", "v(xlane.xeven.sumn)"), "odd": ("v(xlane.xodd.sump)", "v(xlane.xodd.sumn)")}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of a lane bench run (lane.txt, codes.json)")
    parser.add_argument("out")
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    folder = Path(args.run)
    info = json.loads((folder / "codes.json").read_text())
    names = [name for pair in SUMMERS.values() for name in pair]
    wave = measure.read_wrdata(folder / "lane.txt", names)
    time = wave["time"]
    first, last = info["compared_instants"]

    figure, axes = plt.subplots(figsize=(4.2, 3.0), dpi=80)
    for half, (plus, minus) in SUMMERS.items():
        diff = (wave[plus] - wave[minus]) * 1e3
        start = first + (0 if half == "even" else UI)
        for centre in np.arange(start, last, 2 * UI):
            window = (time > centre - UI) & (time < centre + UI)
            axes.plot((time[window] - centre) * 1e12, diff[window], color="tab:blue" if half == "even" else "tab:orange",
                      linewidth=0.3, alpha=0.5)
    axes.axvline(0, color="k", linewidth=0.6)
    axes.set_xlabel("time from sampling instant (ps)")
    axes.set_ylabel("summer output (mV)")
    axes.set_title(args.title, fontsize=8)
    axes.set_xlim(-UI * 1e12, UI * 1e12)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
