#!/usr/bin/env python3
import collections
import concurrent.futures
import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import blocks, eye, lms  # noqa: E402
from model import link as model_link  # noqa: E402
from model import params as model_params  # noqa: E402
from model import placement as model_placement  # noqa: E402
from model import pulse as model_pulse  # noqa: E402
import deck  # noqa: E402
from measure import MeasureError  # noqa: E402

PLACEMENTS = range(3, 9)
UIS = 300_000
SEED = 1
WORKERS = 2
SETTLE_LSB = 2
RESIDUAL_SHARE = 1 / 3
AMBIGUOUS = 3            # FAIL cause of an ambiguous search
STATUS = 0x01
SLIDING_OFF = 1 << 10    # STATUS bit 10, the search left the sliding tap off
THRESHOLD_RANGE = (-256, 255)
STATES = ("RESET", "LOAD", "CAL", "ADAPT", "SEARCH", "TRACK", "LOCKED", "FAIL")
TAIL_CURSOR = 3
BUDGET_PLACEMENT = 8     # the smallest echo sets the tail budget

# How each search case must end. The channel without echo has nothing above the floor, so it
# locks with the sliding tap off. PRBS7 ties lags 6 to 8, so those searches are ambiguous.
SEARCH_ENDS = {"no_echo": "off", "prbs7_6": "ambiguous", "prbs7_7": "ambiguous"}

SweepRow = collections.namedtuple("SweepRow", "eye codes tail budget")


class BenchError(RuntimeError):
    pass


# CHANNELS AND CURSORS
def channel_ports(folder, placements=PLACEMENTS, known=None):
    """Ports of every placement with and without its echo connectors, and of the channel without echo (None).

    Ports already in known are kept rather than simulated again.
    """
    ports = dict(known or {})
    for placement in placements:
        if placement not in ports:
            ports[placement] = tuple(model_pulse.channel_port(model_pulse.channel_text(placement, echo, folder),
                                                              folder) for echo in (True, False))
    if None not in ports:
        ports[None] = model_pulse.channel_port(model_pulse.channel_text(None, False, folder), folder)
    return ports


def nominal_port(folder):
    return model_pulse.channel_port(model_pulse.channel_text(None, True, folder), folder)


def cursor_pair(params, code, port, phase=None):
    """Cursors of both halves at the phase of the even half's pulse (its best phase when not given)."""
    tau, even = model_pulse.summer_pulse(params, code, port, "even")
    _, odd = model_pulse.summer_pulse(params, code, port, "odd")
    if phase is None:
        phase = model_link.best_phase(tau, even, params.ui)
    return phase, [model_pulse.cursors(tau, shape, phase, params.ui) for shape in (even, odd)]


def edge_pair(params, code, port, phase):
    """Cursors of both halves at the slicer clock edge of a sampling phase, where the error slicers judge."""
    return cursor_pair(params, code, port, params.edge_phase(phase))[1]


# CTLE CODE
def echo_alone(params, code, ports, placement_ui):
    """Cursors of the placement's channel at its phase and at its clock edge, the echo alone at that
    phase, and the echo's cursor."""
    first = -model_pulse.PRECURSORS
    with_echo, without = ports[placement_ui]
    phase, pair = cursor_pair(params, code, with_echo)
    _, base = cursor_pair(params, code, without, phase)
    echo = pair[0] - base[0]
    return pair, edge_pair(params, code, with_echo, phase), echo, model_link.echo_cursor_of(echo, first)


def tail_and_budget(params, code, ports):
    """Cursor 3 of the channel without echo, and half the echo at 8 UI, both at this code."""
    first = -model_pulse.PRECURSORS
    _, plain = cursor_pair(params, code, ports[None])
    _, _, echo, cursor = echo_alone(params, code, ports, BUDGET_PLACEMENT)
    return float(plain[0][TAIL_CURSOR - first]), abs(float(echo[cursor - first])) / 2


def code_sweep(params, nominal, ports, seed=SEED):
    """Trained PRBS7 eye, tail at 3 UI and tail budget of every CTLE code, each code at its own best phase.

    The eye is on the nominal channel; ports holds the channel without echo (None) and the
    placement that sets the budget, as channel_ports() gives them.
    """
    first = -model_pulse.PRECURSORS
    rows = {}
    for code in model_params.CODES:
        phase, pair = cursor_pair(params, code, nominal)
        state = lms.train(edge_pair(params, code, nominal, phase), params, params.noise_rms[str(code)], seed)
        codes = lms.codes_of(state, code)
        height = eye.prbs7_cursor_eye(pair[0], first, codes, params)[0]
        rows[code] = SweepRow(height, codes, *tail_and_budget(params, code, ports))
    return rows


def bring_up_code(rows):
    """Code of the largest trained eye among the codes whose tail at 3 UI is under its budget.

    Returns (code, within budget). When no code meets the budget, the code of the smallest tail
    over budget is returned with False. Ties go to the lower code.
    """
    if not rows:
        raise BenchError("the code sweep has no rows")
    for code, row in rows.items():
        if code not in model_params.CODES:
            raise BenchError(f"the code sweep holds code {code!r}, which is not a CTLE code")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in row[:1] + row[2:]):
            raise BenchError(f"code {code}: eye, tail or budget is not a number")
        if row.budget <= 0:
            raise BenchError(f"code {code}: the tail budget is {row.budget}, so the echo at 8 UI is missing")
    codes = sorted(rows)
    within = [code for code in codes if abs(rows[code].tail) < rows[code].budget]
    if within:
        return max(within, key=lambda code: rows[code].eye), True
    return min(codes, key=lambda code: abs(rows[code].tail) / rows[code].budget), False


def corner_params(setup, corner, temp, nominal, ports):
    """Block simulations and the CTLE code sweep of one corner: the parameter set, with its bring-up code.

    nominal is the nominal channel's port and ports holds at least the budget placement and the
    channel without echo (channel_ports). Returns (params, sweep rows). The lane bench calls this
    for its own parameter set.
    """
    params = blocks.measure_corner(setup, corner, temp)
    return params, choose_code(params, nominal, ports)


def choose_code(params, nominal, ports):
    """Sweep every code and set the parameter set's bring-up code."""
    sweep = code_sweep(params, nominal, ports)
    params.bring_up_code = bring_up_code(sweep)[0]
    return sweep


def print_sweep(sweep):
    code, within = bring_up_code(sweep)
    for each, row in sorted(sweep.items()):
        print(f"trained_eye_code{each}_mv = {row.eye * 1e3:.2f}")
        print(f"tail_3ui_code{each}_mv = {row.tail * 1e3:.2f}")
        print(f"tail_budget_code{each}_mv = {row.budget * 1e3:.2f}")
    row = sweep[code]
    print(f"ctle_code = {code}")
    print(f"tail_3ui_mv = {row.tail * 1e3:.2f}")
    print(f"tail_budget_mv = {row.budget * 1e3:.2f}")
    print(f"tail_in_budget = {int(within)}")
    if not within:
        print(f"no CTLE code keeps the tail at 3 UI under half the echo at 8 UI; code {code} has the smallest "
              f"tail over budget ({row.tail * 1e3:.2f} mV against {row.budget * 1e3:.2f} mV)", file=sys.stderr)


def sliding_tap_eyes(params, codes, port):
    """PRBS7 eye of the sweep's trained codes at the bring-up code, as trained and with the sliding code at zero."""
    _, pair = cursor_pair(params, codes["ctle_code"], port)
    first = -model_pulse.PRECURSORS
    with_slide = eye.prbs7_cursor_eye(pair[0], first, codes, params)[0]
    without_slide = eye.prbs7_cursor_eye(pair[0], first, dict(codes, hs_code=0), params)[0]
    return with_slide, without_slide


# TRAINING FIGURES
def search_ratio(h, first, polarity=model_placement.POLARITY):
    """Winner and runner-up over winner of the logic's search rule on the cursors, with h2 cancelled.

    The logic's search sees these values through its error correlations, so a ratio near 1 is a
    search that its margin calls ambiguous. With no eligible candidate the winner is None and
    the ratio 1.
    """
    search = model_placement.place_cursors(h, first, polarity)
    if search.position is None:
        return None, 1.0
    return search.position, search.second / search.best


def lms_placement(params, code, edge, seed=SEED):
    """Python LMS on one channel's cursors at the clock edge: the placed cursor, or None when its search
    is ambiguous or off."""
    state = lms.train(edge, params, params.noise_rms[str(code)], seed)
    return None if state["ambiguous"] or state["off"] else state["position"], state


def print_search(name, h, first, params, code, edge):
    winner, ratio = search_ratio(h, first)
    placed, state = lms_placement(params, code, edge)
    print(f"{name}_search_winner = {winner or 0}")
    print(f"{name}_search_ratio = {ratio:.3f}")
    print(f"{name}_lms_placed = {placed or 0}")
    print(f"{name}_lms_best = {state['search_best']:.0f}")
    print(f"{name}_lms_second = {state['search_second']:.0f}")


def settle_ui(trace, lsb=SETTLE_LSB):
    """First UI of the trace after which every tap stays within lsb of its final code and hs_pos is final.

    trace holds (ui, codes) rows; the taps are h2_code, hs_code and the two levels.
    """
    if not trace:
        raise BenchError("a training returned no trace")
    final = trace[-1][1]
    keys = ("h2_code", "hs_code", "thr_e_x", "thr_o_x")
    settled = trace[0][0]
    for ui, codes in trace:
        if codes["hs_pos"] != final["hs_pos"] or any(abs(codes[key] - final[key]) > lsb for key in keys):
            settled = None
        elif settled is None:
            settled = ui
    if settled is None:
        raise BenchError("the last trace row is not its own final code")
    return settled


def placement_figures(params, result, cursors_even, echo, echo_cursor):
    """Placed cursor, residual at the echo's cursor, and whether the placement is a hit.

    The placed cursor is the position map's entry at the final hs_pos. The residual is the pulse
    at the echo's cursor less what the sliding DAC takes off there.
    """
    first = -model_pulse.PRECURSORS
    codes = result["codes"]
    placed, sign = params.position_map[codes["hs_pos"]]
    value = cursors_even[echo_cursor - first]
    if placed == echo_cursor:
        value -= codes["hs_code"] * sign * params.slide_lsb
    size = abs(echo[echo_cursor - first])
    hit = bool(result["state"] == "LOCKED" and placed == echo_cursor and abs(value) < RESIDUAL_SHARE * size)
    return placed, value, hit


def search_end(result):
    """How a training's search ended, from its end state, STATUS and sliding code.

    "off" is LOCKED with STATUS bit 10 set and the sliding code at 0, "ambiguous" is FAIL cause 3
    with bit 10 clear, and "placed" is LOCKED with bit 10 clear. Anything else is returned as the
    state and cause.
    """
    try:
        state, cause, hs_code = result["state"], result["cause"], result["codes"]["hs_code"]
        status = result["registers"][STATUS]
    except (KeyError, IndexError, TypeError) as error:
        raise BenchError(f"a training result lacks its state, cause, sliding code or STATUS ({error!r})") from error
    if not isinstance(status, int) or not 0 <= status < 1 << 16:
        raise BenchError(f"STATUS reads {status!r}, not a 16-bit value")
    off = bool(status & SLIDING_OFF)
    if state == "LOCKED" and off and hs_code == 0:
        return "off"
    if state == "LOCKED" and not off:
        return "placed"
    if state == "FAIL" and cause == AMBIGUOUS and not off:
        return "ambiguous"
    return f"{state} cause {cause}" + (f", STATUS bit 10 set with hs_code {hs_code}" if off else "")


def run_trainings(jobs, train, timeout):
    """Trainings two at a time; jobs maps a name to keyword arguments of train().

    A sequencer that is neither LOCKED nor FAIL at the end of its UI count is a result (a miss),
    not a bench failure; a simulator failure stops the bench.
    """
    def one(arguments):
        try:
            return train(**arguments)
        except timeout as error:
            return dict(error.result, state=error.result.get("state", "TIMEOUT"))

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(one, arguments): name for name, arguments in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
    return results


def load_train():
    path = ROOT / "dv" / "train.py"
    if not path.is_file():
        raise BenchError(f"{path.relative_to(ROOT)} does not exist, so the RTL cannot be trained on the model")
    from dv.train import TrainingTimeout, train
    return train, TrainingTimeout


# MAIN
def main(argv=None):
    parser = deck.bench_parser()
    parser.add_argument("--params-only", type=Path, default=os.environ.get("MODEL_PARAMS_ONLY"),
                        help="write the parameter file here and stop (make model-params)")
    args = parser.parse_args(argv)
    setup = deck.bench_setup(parser, args)
    folder = setup.folder

    # block simulations and CTLE code
    channel_folder = folder / "channels"
    nominal = nominal_port(channel_folder)
    ports = channel_ports(channel_folder, (BUDGET_PLACEMENT,))
    params, sweep = corner_params(setup, args.corner, args.temp, nominal, ports)
    code = params.bring_up_code
    print(f"h2_lsb_mv = {params.h2_lsb * 1e3:.3f}")
    print(f"slide_lsb_mv = {params.slide_lsb * 1e3:.3f}")
    print(f"threshold_lsb_mv = {params.threshold_lsb['e_x'] * 1e3:.3f}")
    print(f"slicer_offset_mv = {params.offsets['e_x'] * 1e3:.2f}")
    print(f"error_history_shift_code100_mv = {params.trip_shift('e_x', 100) * 1e3:.2f}")
    print(f"threshold_memory_mv = {params.memory['e_x'] * 1e3:.2f}")
    print(f"sampling_delay_ps = {params.sampling_delay * 1e12:.1f}")
    print(f"clock_lead_ps = {params.clock_lead * 1e12:.1f}")
    print(f"resolve_time_ps = {params.resolve_time * 1e12:.1f}")
    for position, (cursor, sign) in enumerate(params.position_map):
        print(f"position_{position}_cursor = {cursor * sign}")

    print_sweep(sweep)
    params.generator = (f"model/model_bench.py at {args.corner}" if not args.params_only else
                        "make model-params (model/model.mk): model/model_bench.py through "
                        f"signoff sim signoff/gumtap.toml model --corner {args.corner}")
    params_path = folder / "model_params.json"
    params.save(params_path)
    if args.params_only:
        params.save(args.params_only)
        return 0

    # echoes and threshold range
    ports = channel_ports(channel_folder, known=ports)
    first = -model_pulse.PRECURSORS
    with_slide, without_slide = sliding_tap_eyes(params, sweep[code].codes, nominal)
    print(f"eye_with_sliding_tap_mv = {with_slide * 1e3:.2f}")
    print(f"eye_without_sliding_tap_mv = {without_slide * 1e3:.2f}")
    phase, plain = cursor_pair(params, code, ports[None])
    plain_edge = edge_pair(params, code, ports[None], phase)
    print_search("no_echo", plain[0], first, params, code, plain_edge)
    print(f"main_cursor_mv = {plain[0][-first] * 1e3:.1f}")
    echoes = {}
    for placement in PLACEMENTS:
        # at the phase the link of this placement samples at
        pair, edge, echo, cursor = echo_alone(params, code, ports, placement)
        echoes[placement] = (pair[0], echo, cursor)
        print(f"echo{placement}_cursor = {cursor}")
        print(f"echo{placement}_mv = {echo[cursor - first] * 1e3:.2f}")
        print_search(f"echo{placement}", pair[0], first, params, code, edge)
    # the levels are trained where the error slicers judge, at the clock edge
    h0, h1 = plain_edge[0][-first], plain_edge[0][1 - first]
    lsb = params.threshold_lsb["e_x"]
    levels = [(h0 + h1) / lsb, (h0 - h1) / lsb]
    print(f"level_code_max = {max(levels):.1f}")
    if max(levels) > THRESHOLD_RANGE[1]:
        print(f"a level code ({max(levels):.0f}) exceeds the threshold DAC's range at {args.corner}",
              file=sys.stderr)

    # trainings
    train, timeout = load_train()
    jobs = {placement: dict(params_path=str(params_path), echo_ui=placement, pattern="prbs31", uis=UIS, seed=SEED,
                            out_dir=str(folder / f"train_echo{placement}"), ctle_code=code)
            for placement in PLACEMENTS}
    ambiguous_jobs = {
        "no_echo": dict(params_path=str(params_path), echo_ui=None, pattern="prbs31", uis=UIS, seed=SEED,
                        out_dir=str(folder / "train_no_echo"), ctle_code=code),
        "prbs7_6": dict(params_path=str(params_path), echo_ui=6, pattern="prbs7", uis=UIS, seed=SEED,
                        out_dir=str(folder / "train_prbs7_6"), ctle_code=code),
        "prbs7_7": dict(params_path=str(params_path), echo_ui=7, pattern="prbs7", uis=UIS, seed=SEED,
                        out_dir=str(folder / "train_prbs7_7"), ctle_code=code),
    }
    results = run_trainings({**jobs, **ambiguous_jobs}, train, timeout)

    hits, settles, record = 0, [], {}
    for placement in PLACEMENTS:
        result = results[placement]
        total, echo, cursor = echoes[placement]
        placed, residual_value, hit = placement_figures(params, result, total, echo, cursor)
        hits += hit
        settle = settle_ui(result["trace"]) if result["state"] == "LOCKED" else UIS
        settles.append(settle)
        print(f"echo{placement}_placed = {placed}")
        print(f"echo{placement}_residual_mv = {residual_value * 1e3:.2f}")
        print(f"echo{placement}_settle_ui = {settle}")
        if result["state"] != "LOCKED":
            print(f"echo at {placement} UI ended in {result['state']} (cause {result['cause']})", file=sys.stderr)
        record[placement] = {"state": result["state"], "cause": result["cause"], "codes": result["codes"],
                             "trace": result["trace"], "echo_cursor": cursor, "placed": placed}
    misses = 0
    for name in ambiguous_jobs:
        result = results[name]
        end = search_end(result)
        misses += end != SEARCH_ENDS[name]
        print(f"{name}_state = {STATES.index(result['state']) if result['state'] in STATES else -1}")
        print(f"{name}_cause = {result['cause']}")
        print(f"{name}_sliding_off = {int(end == 'off')}")
        print(f"{name}_hs_code = {result['codes']['hs_code']}")
        if end != SEARCH_ENDS[name]:
            print(f"{name}: the search ended {end}, expected {SEARCH_ENDS[name]}", file=sys.stderr)
        record[name] = {"state": result["state"], "cause": result["cause"], "codes": result["codes"],
                        "status": result["registers"][STATUS], "search_end": end}
    (folder / "trainings.json").write_text(json.dumps(record, default=str))
    print(f"ambiguous_misses = {misses}")
    print(f"cursor_hits = {hits}")
    print(f"settle_ui = {max(settles)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (deck.SimulationError, MeasureError, model_params.ParamsError, model_pulse.PulseError,
            BenchError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
