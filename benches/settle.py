import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, crossings, read_wrdata


def settle_times(time, output, drive, vdd, steps, hold=1e-9, guard=250e-12):
    """Settling of output after the first rising and falling drive edges to within one LSB.

    An edge's final value is the mean of output over the hold window that ends guard before the
    next edge (or at the run's end), because the next edge's feedthrough starts before its 50%
    point. The LSB is the step between the two final values divided by steps. Settling is the last
    time in that span that the output lies outside final +- LSB, less the drive's 50% crossing.
    """
    edges, senses = crossings(time, drive, vdd / 2)
    if edges.size < 2 or set(senses[:2]) != {-1, 1}:
        raise MeasureError("the drive needs a rising and a falling edge")
    ends = [edges[1] - guard, (edges[2] - guard) if edges.size > 2 else time[-1]]
    finals = []
    for edge, end in zip(edges[:2], ends):
        if end - edge < 2 * hold:
            raise MeasureError("an edge is held too briefly to settle")
        window = (time >= end - hold) & (time <= end)
        finals.append(float(output[window].mean()))
    lsb = abs(finals[0] - finals[1]) / steps
    if lsb <= 0:
        raise MeasureError("the output does not step")
    results = {}
    for edge, end, final, sense in zip(edges[:2], ends, finals, senses[:2]):
        inside = (time >= edge) & (time <= end)
        outside = np.nonzero(np.abs(output[inside] - final) > lsb)[0]
        last = time[inside][outside[-1]] if outside.size else edge
        results["rise" if sense > 0 else "fall"] = float(last - edge)
    return results, lsb


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    wave = read_wrdata(folder / "summer.txt", ["v(outp)", "v(outn)", "v(h2d)"])
    keep = wave["time"] > 3e-9
    time = wave["time"][keep]
    results, lsb = settle_times(time, (wave["v(outp)"] - wave["v(outn)"])[keep], wave["v(h2d)"][keep], vdd, 62)
    print(f"h2_lsb_mv = {lsb * 1e3:.3f}")
    print(f"h2_settle_rise_ps = {results['rise'] * 1e12:.1f}")
    print(f"h2_settle_fall_ps = {results['fall'] * 1e12:.1f}")
    print(f"h2_settle_ps = {max(results.values()) * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"summer settling failed: {error}", file=sys.stderr)
        sys.exit(1)
