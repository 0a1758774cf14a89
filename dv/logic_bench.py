#!/usr/bin/env python3
import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
sys.path.insert(0, str(ROOT))

from dv import logic_checks as checks  # noqa: E402
from dv import sim  # noqa: E402
from dv.train import HOLD_UI  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_tt.json"
ECHO_UI = 5
TRAIN_UIS = 300_000
SEED = 1

# REGISTERS
CTLE = 0x02
SEARCH_BEST = 0x0F
SEARCH_MARGIN = 0x17
SEARCH_FLOOR = 0x1E
H1_SCALE = 0x1F
TIMEOUT_TRACK = 0x16
POSITIVE = 0x8000          # SEARCH_FLOOR bit 15, centre lobe expected positive
FLOOR_BITS = 0x0FFF
WIDEST = 4095              # SEARCH_MARGIN or floor beyond any score the echo at 5 UI reaches

# The offset is 1.5 times the widest trim range. The extra cursor is 2.5 times the sliding
# DAC's full scale and negative like the echo's centre lobe, so the echo plus it lies beyond
# that scale and the search, which expects a negative centre, still places the tap on it.
OFFSET_SCALE = 1.5
CURSOR_SCALE = -2.5

PRBS7_CHECK = {"lock_uis": 4096, "settle_uis": 2048, "uis": 32_768, "flips": 12, "flip_spacing": 1001}
FAIL_CLOCK_UIS = 8192

# Writes in LOCKED. H1_SCALE at twice its default moves A and B, and it is written last, so only
# the hold of the control gate after a write carries it through the threshold pipeline.
LOCKED_WRITES = [[TIMEOUT_TRACK, 0x1234], [SEARCH_MARGIN, 100], [H1_SCALE, 46]]
IDLE_UIS = 8192

# The added h1 takes the model's own h1 (-6.7 mV at tt) past -50 mV. A and B must then sit at
# +-h1 within H1_TOLERANCE data-slicer LSB, where a scale of one would leave them about 13 LSB short.
LARGE_H1 = -0.045
LEAST_H1 = 0.040
H1_TOLERANCE = 4.0
LEADING_SHARE = 1.0        # leading lobe raised to the size of the echo's centre


def link(pattern="prbs31", echo_ui=ECHO_UI, **extra):
    return dict({"params": str(PARAMS), "echo_ui": echo_ui, "pattern": pattern, "seed": SEED}, **extra)


def model_settings(path):
    """Bring-up CTLE code, the full scales of the threshold DAC (widest over the slicers) and
    the sliding DAC, and the data slicers' LSB, in volts, from the parameter set."""
    params = json.loads(Path(path).read_text())
    try:
        code = params["bring_up_code"]
        threshold = 256 * max(params["threshold_lsb"].values())
        sliding = 31 * params["slide_lsb"]
        data_lsb = params["threshold_lsb"]["e_a"]
    except (KeyError, AttributeError, TypeError) as error:
        raise ValueError(f"{path} lacks bring_up_code, threshold_lsb or slide_lsb") from error
    if code not in range(8):
        raise ValueError(f"{path} has no bring-up code from 0 to 7")
    if not threshold > 0 or not sliding > 0 or not data_lsb > 0:
        raise ValueError(f"{path} has no positive DAC step")
    return {"ctle_code": code, "threshold_scale": threshold, "sliding_scale": sliding, "data_lsb": data_lsb}


def sessions(model):
    """(name, session, config, [(case, verdict)]) in the order the cases are printed."""
    def training(**extra):
        return dict({"divider_phase": 0, "ctle_code": model["ctle_code"], "uis": TRAIN_UIS, "hold_uis": HOLD_UI},
                    **extra)

    threshold_scale, sliding_scale, data_lsb = model["threshold_scale"], model["sliding_scale"], model["data_lsb"]
    items = [
        ("prbs31", "train_then_check", dict(training(prbs7=PRBS7_CHECK), link=link()), [
            ("training_prbs31", checks.check_locked),
            ("prbs7_after_lock", checks.check_prbs_clean),
            ("checker_counts_injected", checks.check_injected),
        ]),
        ("calibration_fail", "train", dict(training(clock_uis=FAIL_CLOCK_UIS),
                                           link=link(offsets={"e_a": OFFSET_SCALE * threshold_scale})), [
            ("calibration_fail", lambda result: checks.check_fail(result, 2)),
            ("clocks_stopped_in_fail", checks.check_clocks_stopped_in_fail),
        ]),
        ("rail", "train", dict(training(), link=link(cursors=[["echo", CURSOR_SCALE * sliding_scale]])), [
            ("sliding_tap_rail", checks.check_sliding_rail),
        ]),
        ("restart", "restart", dict(training(), link=link()), [
            ("restart_after_lock", checks.check_restart),
        ]),
        ("gating", "gating", dict(training(prbs7=PRBS7_CHECK), link=link()), [
            ("clocks_stopped_in_locked", checks.check_gated_locked),
            ("restart_with_keep_adapt", checks.check_restart),
            ("keep_adapt_runs_lms", checks.check_keep_adapt),
        ]),
        ("registers", "registers", dict(training(writes=[
            ["read_only", SEARCH_BEST, 0x0001],
            ["ctle8", CTLE, 8],
            ["floor_bit12", SEARCH_FLOOR, 0x1000],
            ["h1_scale_64", H1_SCALE, 64],
            ["ctle5", CTLE, 5],
            ["floor_positive", SEARCH_FLOOR, POSITIVE | 100],
            ["h1_scale_29", H1_SCALE, 29],
        ]), link=link()), [
            ("refused_read_only", lambda result: checks.check_refused(result, "read_only")),
            ("refused_ctle_8", lambda result: checks.check_refused(result, "ctle8")),
            ("refused_search_floor_bit12", lambda result: checks.check_refused(result, "floor_bit12")),
            ("refused_h1_scale_64", lambda result: checks.check_refused(result, "h1_scale_64")),
            ("accepted_ctle_5", lambda result: checks.check_accepted(result, "ctle5")),
            ("accepted_search_floor_positive", lambda result: checks.check_accepted(result, "floor_positive")),
            ("accepted_h1_scale_29", lambda result: checks.check_accepted(result, "h1_scale_29")),
        ]),
    ]
    items.append(("locked_writes", "locked_writes", dict(training(idle_uis=IDLE_UIS, locked_writes=LOCKED_WRITES,
                                                                 read_only=SEARCH_BEST), link=link()), [
        ("gated_clocks_idle_without_writes", checks.check_register_clock_idle),
        ("register_writes_in_locked", checks.check_locked_writes),
    ]))
    for phase in (1, 2, 3):
        items.append((f"phase{phase}", "train", dict(training(divider_phase=phase), link=link()), [
            (f"divider_phase_{phase}", checks.check_locked),
        ]))
    items.append(("prbs7_echo6", "train", dict(training(), link=link(pattern="prbs7", echo_ui=6)), [
        ("prbs7_training_echo6", checks.check_ambiguous),
    ]))

    # SLIDING-TAP SEARCH AND h1
    items += [
        ("no_echo", "train", dict(training(), link=link(echo_ui=None)), [
            ("no_echo_tap_off", checks.check_tap_off),
        ]),
        ("restart_no_echo", "restart", dict(training(), link=link(echo_ui=None)), [
            ("restart_clears_tap_off", checks.check_restart_tap_off),
        ]),
        ("margin_wide", "train", dict(training(setup_writes=[[SEARCH_MARGIN, WIDEST]]), link=link()), [
            ("lead_under_margin_ambiguous", checks.check_margin_ambiguous),
        ]),
        ("floor_high", "train", dict(training(setup_writes=[[SEARCH_FLOOR, WIDEST, FLOOR_BITS]]), link=link()), [
            ("echo_under_floor_tap_off", checks.check_tap_off),
        ]),
        ("positive_echo", "train", dict(training(setup_writes=[[SEARCH_FLOOR, POSITIVE, POSITIVE]]),
                                        link=link(invert_echo=True)), [
            ("positive_echo_placed", checks.check_locked),
        ]),
        ("leading_lobe", "train", dict(training(), link=link(leading_share=LEADING_SHARE)), [
            ("leading_lobe_at_centre_size", checks.check_locked),
        ]),
        ("large_h1", "train", dict(training(), link=link(cursors=[[1, LARGE_H1]])), [
            ("large_h1_thresholds",
             lambda result: checks.check_h1_thresholds(result, data_lsb, H1_TOLERANCE, LEAST_H1)),
        ]),
    ]
    return items


def run_session(item, out_dir):
    name, session, config, _ = item
    started = time.monotonic()
    try:
        result = sim.run(session, config, out_dir, name)
        error = None
    except sim.SimulationError as failure:
        result, error = None, str(failure)
    print(f"logic: {name} took {time.monotonic() - started:.0f} s", file=sys.stderr)
    return result, error


def verdicts(item, result, error):
    """(case, passed, text) for each case of one session."""
    rows = []
    for case, verdict in item[3]:
        if error is not None:
            rows.append((case, False, "simulation failed: " + error.splitlines()[0]))
            continue
        try:
            passed, text = verdict(result)
        except (checks.CaseError, KeyError, TypeError) as failure:
            passed, text = False, f"garbled result ({failure})"
        rows.append((case, passed, text))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--only", nargs="*", help="session names")
    args = parser.parse_args(argv)

    if not PARAMS.is_file():
        print(f"logic: model parameter set {PARAMS.relative_to(ROOT)} is missing "
              "(made by the model's make target)", file=sys.stderr)
        return 1
    try:
        model = model_settings(PARAMS)
    except (ValueError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    items = sessions(model)
    if args.only:
        unknown = set(args.only) - {item[0] for item in items}
        if unknown:
            parser.error(f"no session {' '.join(sorted(unknown))}")
        items = [item for item in items if item[0] in args.only]

    out_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dv" / "logic")).absolute()
    out_dir.mkdir(parents=True, exist_ok=True)
    try:
        sim.build(out_dir)
    except sim.SimulationError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = list(pool.map(lambda item: run_session(item, out_dir), items))

    rows, crashed = [], 0
    for item, (result, error) in zip(items, outcomes):
        crashed += error is not None
        rows += verdicts(item, result, error)
    for case, passed, text in rows:
        print(f"{'PASS' if passed else 'FAIL'} {case}: {text}")
    (out_dir / "cases.json").write_text(json.dumps(rows, indent=1))
    print(f"failures = {sum(not passed for _, passed, _ in rows)}")
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
