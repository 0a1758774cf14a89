#!/usr/bin/env python3
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from channel import sparams
from channel.generate import NETLIST, PARAMS, load_params, netlist_text

HERE = Path(__file__).resolve().parent


def main():
    target_hz = load_params(PARAMS)["loss"]["target_hz"]
    freqs = np.arange(1, 401) * 5e6

    # Committed channel, then the fitted trace and the channel without echo from the same params
    curves = {"channel.spice": NETLIST}
    with tempfile.TemporaryDirectory(prefix="channel_plot_") as folder:
        for label, options in (("trace alone", {"connectors": False}),
                               ("without echo", {"echo": False})):
            path = Path(folder) / f"{label.replace(' ', '_')}.spice"
            path.write_text(netlist_text(workdir=folder, **options))
            curves[label] = path

        figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=90)
        for (label, path), colour in zip(curves.items(), ("tab:blue", "tab:gray", "tab:green")):
            result = sparams.sdd(path, freqs, workdir=folder)
            marker_db = sparams.sdd21_db(path, target_hz, workdir=folder)
            axes.plot(freqs / 1e9, 20 * np.log10(abs(result["sdd21"])), color=colour,
                      linewidth=1.2, label=f"{label}, {marker_db:.2f} dB")
            axes.plot(target_hz / 1e9, marker_db, "o", color=colour, markersize=4)
            print(f"{label}: SDD21 {marker_db:.3f} dB at {target_hz / 1e6:g} MHz")

    axes.set_xlim(0, 2)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.set_title(f"channel insertion loss, marks at {target_hz / 1e6:g} MHz", fontsize=10)
    axes.legend(fontsize=8, loc="lower left")
    axes.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(HERE / "loss.png")
    print(f"wrote {HERE / 'loss.png'}")


if __name__ == "__main__":
    main()
