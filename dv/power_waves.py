#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
sys.path.insert(0, str(ROOT))

from dv import logic_bench  # noqa: E402
from dv import sim  # noqa: E402
from dv.train import HOLD_UI  # noqa: E402

MISSION = {"lock_uis": 4096, "settle_uis": 2048, "uis": 32_768}   # PRBS7 in LOCKED, as prbs7_after_lock


def configs(model, out_dir):
    training = {"divider_phase": 0, "ctle_code": model["ctle_code"], "uis": logic_bench.TRAIN_UIS,
                "hold_uis": HOLD_UI, "link": logic_bench.link()}
    return [
        ("training", "dump_training", dict(training, vcd=str(out_dir / "training.vcd"))),
        ("mission", "dump_mission", dict(training, prbs7=MISSION, vcd=str(out_dir / "mission.vcd"))),
    ]


def main():
    parser = argparse.ArgumentParser(description="waveforms of the logic in training and in mission mode")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    out_dir = args.out.absolute()
    out_dir.mkdir(parents=True, exist_ok=True)
    try:
        model = logic_bench.model_settings(logic_bench.PARAMS)
        for name, session, config in configs(model, out_dir):
            (out_dir / f"{name}.vcd").unlink(missing_ok=True)
            result = sim.run(session, config, out_dir / "sim", name)
            if result["state"] != "LOCKED":
                sys.exit(f"power_waves: {name} ends in {result['state']}, not LOCKED")
            if name == "mission" and result["mission"]["states"] != [6]:
                sys.exit(f"power_waves: mission mode left LOCKED ({result['mission']['states']})")
            if not (out_dir / f"{name}.vcd").is_file():
                sys.exit(f"power_waves: {name} wrote no waveforms")
            print(f"{name}: {result['state']} after {result['ui']} UI, waveforms in {out_dir / (name + '.vcd')}")
    except (sim.SimulationError, ValueError, OSError, KeyError) as error:
        sys.exit(f"power_waves: {error}")


if __name__ == "__main__":
    main()
