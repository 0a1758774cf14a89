import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).absolute().parents[1]))

from dv import sim  # noqa: E402

HOLD_UI = 20_000


class TrainingTimeout(RuntimeError):
    """The sequencer was neither LOCKED nor FAIL at the end of the UI count."""

    def __init__(self, message, result):
        super().__init__(message)
        self.result = result


def link_settings(params_path, echo_ui, pattern, seed):
    path = Path(params_path)
    if not path.is_file():
        raise FileNotFoundError(f"model parameters {path} not found")
    return {"params": str(path.resolve()), "echo_ui": echo_ui, "pattern": pattern, "seed": seed}


def train(params_path, echo_ui, pattern="prbs31", uis=300_000, seed=1, out_dir="build/dv/train",
          ctle_code=None, divider_phase=0, name=None, hold_uis=HOLD_UI, writes=()):
    """Trains the RTL on the link; state is the STATUS state name and every UI counts from the run bit.

    writes are (address, data) or (address, data, mask) register writes made before the CTLE
    code and the run bit, the second kind changing only the bits of mask. The run stops once
    LOCKED or FAIL has held for hold_uis. A sequencer still in another state after uis raises
    TrainingTimeout, and a simulation that fails raises sim.SimulationError.
    """
    if divider_phase not in range(4):
        raise ValueError(f"divider_phase {divider_phase} is not 0 to 3")
    if ctle_code is not None and ctle_code not in range(8):
        raise ValueError(f"ctle_code {ctle_code} is not 0 to 7")
    for write in writes:
        if len(write) not in (2, 3) or not 0 <= write[0] < 32 or any(not 0 <= v < 1 << 16 for v in write[1:]):
            raise ValueError(f"register write {write!r} is not (address, data) or (address, data, mask)")
    config = {
        "link": link_settings(params_path, echo_ui, pattern, seed),
        "divider_phase": divider_phase,
        "ctle_code": ctle_code,
        "uis": int(uis),
        "hold_uis": int(hold_uis),
        "setup_writes": [[int(value) for value in write] for write in writes],
    }
    name = name or f"train_{pattern}_echo{echo_ui}_seed{seed}_phase{divider_phase}"
    result = sim.run("train", config, out_dir, name)
    result["trace"] = [(ui, codes) for ui, codes in result["trace"]]
    if result["state"] not in ("LOCKED", "FAIL"):
        raise TrainingTimeout(f"{name}: still in {result['state']} after {uis} UI", result)
    return result
