#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from channel import sparams
from channel.generate import NETLIST, PARAMS, load_params

HERE = Path(__file__).resolve().parent


def main():
    target_hz = load_params(PARAMS)["loss"]["target_hz"]
    freqs = np.arange(1, 401) * 5e6
    result = sparams.sdd(NETLIST, freqs)
    sdd21_db = 20 * np.log10(abs(result["sdd21"]))
    marker_db = sparams.sdd21_db(NETLIST, target_hz)

    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=90)
    axes.plot(freqs / 1e9, sdd21_db, color="tab:blue", linewidth=1.2)
    axes.plot(target_hz / 1e9, marker_db, "o", color="tab:red")
    axes.annotate(f"{marker_db:.2f} dB at {target_hz / 1e6:g} MHz",
                  (target_hz / 1e9, marker_db), textcoords="offset points", xytext=(8, 8))
    axes.set_xlim(0, 2)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.set_title("channel.spice insertion loss", fontsize=10)
    axes.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(HERE / "loss.png")
    print(f"{HERE / 'loss.png'}: {marker_db:.3f} dB at {target_hz / 1e6:g} MHz")


if __name__ == "__main__":
    main()
