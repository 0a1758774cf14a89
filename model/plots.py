#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import eye  # noqa: E402
from model import params as model_params  # noqa: E402
from model import pulse as model_pulse  # noqa: E402

TAPS = (("h2_code", "h2"), ("hs_code", "sliding"), ("thr_e_x", "level even"), ("thr_o_x", "level odd"))


def load_training(run, placement):
    """The one training of a placement that the model bench left in its run folder."""
    files = sorted((run / f"train_echo{placement}").glob("*/result.json"))
    if len(files) != 1:
        raise SystemExit(f"{run}: {len(files)} trainings at {placement} UI, one expected")
    return json.loads(files[0].read_text())


def training_trace(training, out, title):
    """Codes of one training against UI."""
    rows = training["trace"]
    ui = np.array([row[0] for row in rows])
    figure, axes = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    for key, label in TAPS[:2]:
        axes[0].step(ui / 1e3, [row[1][key] for row in rows], where="post", label=label)
    axes[0].step(ui / 1e3, [row[1]["hs_pos"] + 3 for row in rows], where="post", label="sliding cursor")
    for key, label in TAPS[2:]:
        axes[1].step(ui / 1e3, [row[1][key] for row in rows], where="post", label=label)
    axes[0].set_ylabel("code")
    axes[1].set_ylabel("code")
    axes[1].set_xlabel("kUI")
    axes[0].legend(fontsize=7)
    axes[1].legend(fontsize=7)
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def bathtub_plot(params, port, codes, out, title):
    offsets = np.linspace(-0.5, 0.5, 41)
    rows = eye.bathtub(params, port, codes, offsets)
    figure, axis = plt.subplots(figsize=(5, 3.2))
    ber = np.maximum([row[2] for row in rows], 1e-30)
    axis.semilogy(offsets, ber)
    axis.set_ylim(1e-30, 1)
    axis.set_xlabel("sampling phase from the eye centre (UI)")
    axis.set_ylabel("BER estimate")
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="major", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="SIGNOFF_DIR of a model bench run")
    parser.add_argument("--placement", type=int, default=5)
    parser.add_argument("--trace", type=Path, default=ROOT / "doc" / "model_training_tt.png")
    parser.add_argument("--bathtub", type=Path, default=ROOT / "doc" / "model_bathtub_tt.png")
    parser.add_argument("--label", default="model, tt")
    args = parser.parse_args(argv)
    params = model_params.Params.load(args.run / "model_params.json")
    training = load_training(args.run, args.placement)
    training_trace(training, args.trace, f"RTL trained on the {args.label}, echo at {args.placement} UI, PRBS31")
    port = model_pulse.channel_port(model_pulse.channel_text(args.placement, True))
    codes = training["codes"]
    rows = bathtub_plot(params, port, codes, args.bathtub,
                        f"BER estimate, {args.label}, noise {params.noise_rms[str(codes['ctle_code'])] * 1e3:.2f} "
                        f"mV rms, jitter {eye.JITTER_UI:.0%} UI rms")
    for offset, height, ber in rows[::5]:
        print(f"{offset:+.3f} UI: eye {height * 1e3:.1f} mV, BER estimate {ber:.2e}")


if __name__ == "__main__":
    main()
