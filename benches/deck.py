import argparse
import concurrent.futures
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in ("benches", "channel"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))

import driver  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

UI = driver.BIT_PERIOD
CLOCK = 2 * UI
EDGE = 50e-12
IREF = 50e-6
CODE_OHMS = 1000
CLOCK_OHMS = 50
STEP = 10e-12  # maximum time step of the transient runs; edges get finer steps from the error control

# Two ngspice runs at a time: the longest chain of block runs (tap steps, slicer blocks, the three
# halves runs) is about half of their sum, so a third worker finds nothing to do. It also keeps the
# model bench's faults, which run it at three corners at once, within 8 cores.
WORKERS = 2

# OPERATING POINT WINDOWS
# Every corner's block figures lie inside: vbn 0.935 to 1.007 V (bias notes), summer output
# common mode 1.31 to 1.43 V (summer notes). Supply windows are in mA for each deck.
BIAS_WINDOW = (0.85, 1.10)
PAD_WINDOW = (0.95, 1.25)  # rx_term's VCM, 1.05 to 1.16 V in our runs
SUMMER_WINDOW = (1.10, 1.65)
SUPPLY_WINDOWS = {"taps": (2.0, 8.0), "slicers": (1.0, 8.0), "halves": (5.0, 18.0), "front end": (6.0, 20.0),
                  "lane": (8.0, 24.0)}
CHECK_POINTS = True  # off only for behavioural stand-ins, which draw no supply current


# NGSPICE
class SimulationError(RuntimeError):
    pass


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if "error" in line.lower() and "warning" not in line.lower()]
    if result.returncode != 0 or failed:
        raise SimulationError(f"ngspice failed on {name}: {(failed or ['exit %d' % result.returncode])[0]}")
    return result.stdout


# Source stepping goes straight from plain Newton to source stepping. Under signoff's start-up
# file (ngbehavior=hsa) true gmin stepping settled the ff front end on a false point.
STEPPING = {"source stepping": "gminsteps=0", "gmin stepping": ""}


def deck_head(setup, title, *extra, stepping="source stepping"):
    includes = [setup.header, setup.netlist, *extra]
    options = f".options bypass=1 {STEPPING[stepping]}".rstrip()
    return "\n".join([f"* {title}", *(f".include {path}" for path in includes), options, ""])


def control(analysis, vectors, out):
    return "\n".join([
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "option numdgt=9", analysis, f"wrdata {out} {' '.join(vectors)}", ".endc", ".end", ""])


def printed(output, name, count):
    """Values that ngspice printed as 'name = value', exactly count of them."""
    values = [line.split("=", 1)[1] for line in output.splitlines() if line.strip().startswith(f"{name} =")]
    try:
        values = [float(value) for value in values]
    except ValueError as error:
        raise MeasureError(f"unparsed value of {name}: {error}") from error
    if len(values) != count:
        raise MeasureError(f"{len(values)} values of {name} printed instead of {count}")
    return values


def check_operating_point(deck, bias, summers=(), supply=None, pads=None):
    """Fail unless the bias line, the summer common modes, the supply current and the pads' common
    mode lie in their windows.

    supply is the current drawn from vdd in amperes, judged against the deck's window.
    """
    values = {"vbn": bias}
    windows = {"vbn": BIAS_WINDOW}
    if pads is not None:
        values["pad common mode"] = pads
        windows["pad common mode"] = PAD_WINDOW
    for index, common in enumerate(summers):
        values[f"summer common mode {index}"] = common
        windows[f"summer common mode {index}"] = SUMMER_WINDOW
    if supply is not None:
        values["supply mA"] = supply * 1e3
        windows["supply mA"] = SUPPLY_WINDOWS[deck]
    faults = measure.window_faults(values, windows)
    if faults and CHECK_POINTS:
        raise MeasureError(f"{deck}: false operating point ({'; '.join(faults)})")


# RUNS SIDE BY SIDE
class Step:
    """One simulation step: run(results) is called once every step named in needs has its result."""

    def __init__(self, name, run, needs=()):
        self.name, self.run, self.needs = name, run, tuple(needs)


def run_steps(steps, workers=WORKERS):
    """Results of every step by name, with at most workers steps running at once.

    Whenever a worker is free, the first step in the list whose needs are met starts, so the
    list order is the priority. The first step that raises stops the rest from starting, and
    its error is raised once the running steps have ended.
    """
    names = [step.name for step in steps]
    if len(set(names)) != len(names) or workers < 1:
        raise ValueError(f"steps need distinct names and at least one worker: {names}, {workers}")
    unknown = {need for step in steps for need in step.needs} - set(names)
    if unknown:
        raise ValueError(f"steps need {', '.join(sorted(unknown))}, which no step makes")
    results, pending, running = {}, list(steps), {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        while pending or running:
            for step in [step for step in pending if all(need in results for need in step.needs)]:
                if len(running) == workers:
                    break
                pending.remove(step)
                running[pool.submit(step.run, results)] = step.name
            if not running:
                raise ValueError(f"steps {', '.join(step.name for step in pending)} wait on each other")
            done, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                name = running.pop(future)
                if future.exception() is not None:
                    pending.clear()
                    concurrent.futures.wait(running)
                    raise future.exception()
                results[name] = future.result()
    return results


# SOURCES
def code_source(net, bit, vdd):
    return f"v_{net} {net}_src 0 {vdd if bit else 0}\nr_{net} {net}_src {net} {CODE_OHMS}"


def clock_source(net, first_rise, vdd, paired=False):
    # Edges and width sit a few fs off the picosecond grid, so that no breakpoint interval is
    # a whole number of maximum steps (ngspice then aborts with a time step too small).
    period = CLOCK
    edge = EDGE + 1.3e-15
    width = period / 2 - edge + 0.7e-15
    if paired:
        # One phase must fall exactly where its complement rises. Breakpoints 0.7 fs apart made
        # ngspice restart from a 0.07 fs step at every clock edge, about 20 steps each time.
        width = period / 2 - edge
    delay = first_rise - edge / 2
    while delay < 0:
        delay += period
    return (f"v_{net} {net}_src 0 pulse(0 {vdd} {delay:.9e} {edge:.9e} {edge:.9e} {width:.9e} {period:.6e})\n"
            f"r_{net} {net}_src {net} {CLOCK_OHMS}")


def pwl_text(points):
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in points)


def differential_steps(common, levels, times, edge=20e-12):
    """PWL texts for the two legs of a differential input that holds levels[k] from times[k]."""
    plus, minus = [(0.0, common + levels[0] / 2)], [(0.0, common - levels[0] / 2)]
    for level, start in zip(levels[1:], times[1:]):
        previous = plus[-1][1] - common
        plus += [(start - edge / 2, common + previous), (start + edge / 2, common + level / 2)]
        minus += [(start - edge / 2, common - previous), (start + edge / 2, common - level / 2)]
    return pwl_text(plus), pwl_text(minus)


# COMMAND BENCHES
class Setup:
    def __init__(self, header, netlist, folder, vdd, levels):
        self.header, self.netlist, self.folder = header, netlist, Path(folder)
        self.vdd = vdd
        self.levels = levels
        self.common = 1.3
        self.ctle_common = 1.4


def bench_parser():
    """Arguments of a command bench, with signoff's environment as their defaults."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "27")))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    return parser


def bench_setup(parser, args, levels=()):
    """The Setup of a command bench, with its run folder made."""
    if not (args.header and args.netlist and args.dir):
        parser.error("needs SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR (or --header, --netlist, --dir)")
    setup = Setup(Path(args.header).resolve(), Path(args.netlist).resolve(), Path(args.dir).resolve(), args.vdd,
                  list(levels))
    setup.folder.mkdir(parents=True, exist_ok=True)
    return setup
