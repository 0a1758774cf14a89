import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in ("benches", "channel"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))

import driver  # noqa: E402

UI = driver.BIT_PERIOD
SLICERS = ("e_a", "e_b", "e_x", "o_a", "o_b", "o_x")
ERROR_SLICERS = ("e_x", "o_x")
CODES = range(8)
STEP_HZ = 25e6           # front-end grid, well under the 200 MHz scale of its features
TOP_HZ = 12.5e9          # the driver's 100 ps edges leave nothing above this
LOW_HZ = 1e6             # stands in for DC, above the coupling corner of 16 kHz
NOISE_TOP_HZ = 20e9
VERSION = 1


class ParamsError(ValueError):
    pass


@dataclasses.dataclass
class Params:
    """One corner's model parameters, every one from a block simulation at that corner."""
    corner: str
    vdd: float
    temp: float
    ui: float
    frequencies: list        # Hz, LOW_HZ then STEP_HZ to TOP_HZ
    transfer: dict           # "even"/"odd" -> code -> [[re, im], ...], pads to summer output
    input_impedance: dict    # code -> [[re, im], ...], differential, at the pads
    noise_rms: dict          # code -> V rms at the summer output, integrated to NOISE_TOP_HZ
    h2_lsb: float            # V at the summer output per code step
    slide_lsb: float
    position_map: list       # hs_pos -> [cursor, sign]; sign +1 when a positive code subtracts d
    threshold_lsb: dict      # slicer -> V at the slicer input per code step
    offsets: dict            # slicer -> V at the slicer input
    memory: dict             # slicer -> trip after +150 mV history less trip after -150 mV, V
    history_shift: dict      # error slicer -> [V at code 0, V per code], trip after a previous 1 less after a 0
    memory_tau: float        # s, decay of the threshold memory
    sampling_delay: float    # clock pin midpoint to the sampling instant, s
    resolve_time: float      # clock midpoint to q at vdd/2 for a decision at least 5 mV from the trip, s
    summer_common: float     # V, operating point check
    sources: dict            # parameter group -> the block simulation it came from
    bring_up_code: int = None   # CTLE code of the largest trained eye, set after the code sweep
    clock_lead: float = None    # s, buffered slicer clock edge to the sampling instant, set after the blocks
    generator: str = ""
    version: int = VERSION

    def save(self, path):
        data = dataclasses.asdict(self)
        Path(path).write_text(json.dumps(data, indent=None, separators=(",", ":")) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except OSError as error:
            raise ParamsError(f"cannot read {path}: {error}") from error
        except json.JSONDecodeError as error:
            raise ParamsError(f"{path} is not JSON: {error}") from error
        if not isinstance(data, dict):
            raise ParamsError(f"{path} does not hold a parameter set")
        names = {field.name for field in dataclasses.fields(cls)}
        required = {field.name for field in dataclasses.fields(cls)
                    if field.default is dataclasses.MISSING}
        missing, unknown = required - data.keys(), data.keys() - names
        if missing or unknown:
            raise ParamsError(f"{path}: missing {sorted(missing)}, unknown {sorted(unknown)}")
        params = cls(**data)
        params.check(path)
        return params

    def check(self, where="parameters"):
        def fail(text):
            raise ParamsError(f"{where}: {text}")

        if self.version != VERSION:
            fail(f"version {self.version}, expected {VERSION}")
        count = len(self.frequencies)
        if count < 3 or any(not math.isfinite(f) or f <= 0 for f in self.frequencies):
            fail("frequencies are missing or not positive")
        if np.any(np.diff(self.frequencies) <= 0):
            fail("frequencies do not rise")
        for half in ("even", "odd"):
            table = self.transfer.get(half)
            if not isinstance(table, dict) or sorted(table) != [str(code) for code in CODES]:
                fail(f"transfer.{half} needs codes 0 to 7")
        for name, table in [("input_impedance", self.input_impedance)] + [
                (f"transfer.{half}", self.transfer[half]) for half in ("even", "odd")]:
            if not isinstance(table, dict) or sorted(table) != [str(code) for code in CODES]:
                fail(f"{name} needs codes 0 to 7")
            for code, values in table.items():
                array = np.asarray(values, dtype=float)
                if array.shape != (count, 2) or not np.all(np.isfinite(array)):
                    fail(f"{name}[{code}] is not {count} complex values")
        if sorted(self.noise_rms) != [str(code) for code in CODES] or any(
                not (isinstance(v, (int, float)) and 0 <= v < 0.1) for v in self.noise_rms.values()):
            fail("noise_rms needs codes 0 to 7 in volts")
        for name in ("h2_lsb", "slide_lsb"):
            if not 0 < getattr(self, name) < 0.02:
                fail(f"{name} {getattr(self, name)} V is not a DAC step")
        if len(self.position_map) != 6 or any(
                not (isinstance(entry, list) and len(entry) == 2 and entry[0] in range(2, 10)
                     and entry[1] in (-1, 1)) for entry in self.position_map):
            fail("position_map needs six [cursor, sign] entries")
        for name in ("threshold_lsb", "offsets", "memory"):
            table = getattr(self, name)
            if not isinstance(table, dict) or sorted(table) != sorted(SLICERS):
                fail(f"{name} needs the six slicers {SLICERS}")
            if any(not isinstance(v, (int, float)) or not math.isfinite(v) or abs(v) > 0.5
                   for v in table.values()):
                fail(f"{name} holds a value that is not a voltage")
        if not isinstance(self.history_shift, dict) or sorted(self.history_shift) != sorted(ERROR_SLICERS) or any(
                not isinstance(line, list) or len(line) != 2
                or any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) for v in line)
                or abs(line[0]) > 0.2 or abs(line[1]) > 0.001 for line in self.history_shift.values()):
            fail(f"history_shift needs [V at code 0, V per code] for the error slicers {ERROR_SLICERS}")
        if any(not 0 < v < 0.01 for v in self.threshold_lsb.values()):
            fail("threshold_lsb must be positive and under 10 mV")
        if not 0 < self.memory_tau < 1e-6 or not 0 < self.sampling_delay < 2 * self.ui:
            fail("memory_tau or sampling_delay out of range")
        if self.clock_lead is not None and (isinstance(self.clock_lead, bool) or not isinstance(
                self.clock_lead, (int, float)) or not 0 < self.clock_lead < self.sampling_delay):
            fail(f"clock_lead {self.clock_lead!r} is not between 0 and the sampling delay")
        if self.bring_up_code is not None and self.bring_up_code not in CODES:
            fail(f"bring_up_code {self.bring_up_code} is not a CTLE code")
        if not 0 < self.ui < 1e-8:
            fail("ui out of range")

    def edge_phase(self, phase):
        """The buffered slicer clock edge of a sampling phase, where the error slicers' trips are referred."""
        if self.clock_lead is None:
            raise ParamsError("the parameter set has no clock_lead, so the error slicers' instant is unknown")
        return phase - self.clock_lead

    def trip_shift(self, name, code):
        """Trip of an error slicer after a previous 1 less its trip after a previous 0, at a threshold code."""
        start, slope = self.history_shift[name]
        return start + slope * code

    # FRONT END
    def grid(self):
        return np.asarray(self.frequencies)

    def front_end(self, code, half="even"):
        """Pads-to-summer transfer and pad input impedance at one CTLE code, on the stored grid."""
        key = str(int(code))
        transfer = np.asarray(self.transfer[half][key])
        impedance = np.asarray(self.input_impedance[key])
        return transfer[:, 0] + 1j * transfer[:, 1], impedance[:, 0] + 1j * impedance[:, 1]


def complex_pairs(values, digits=6):
    return [[float(f"{v.real:.{digits}g}"), float(f"{v.imag:.{digits}g}")] for v in values]


def grid():
    return np.concatenate(([LOW_HZ], STEP_HZ * np.arange(1, int(round(TOP_HZ / STEP_HZ)) + 1)))
