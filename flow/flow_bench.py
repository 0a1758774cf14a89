#!/usr/bin/env python3
import argparse
import hashlib
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path("sky130hd") / "gumtap_logic" / "base"
CORNERS = ("slow", "fast")
NUMBER = r"(-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)"


class ReportError(RuntimeError):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from error


def one(pattern, text, where):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{where}: {len(found)} matches of '{pattern}'")
    return found[0]


# TIMING
def corner_slacks(text, where="6_corners.rpt"):
    """Setup and hold slack in ns of each corner, from the flow's final report at each corner."""
    slacks = {}
    for corner in CORNERS:
        setup, hold = one(rf"^corner {corner} setup_slack_ns {NUMBER} hold_slack_ns {NUMBER}$", text, where)
        slacks[corner] = (float(setup), float(hold))
    return slacks


def metric(metrics, name, where="6_report.json"):
    try:
        return float(metrics[name])
    except (KeyError, TypeError, ValueError) as error:
        raise ReportError(f"{where}: no figure {name}") from error


def derate_pct(text, where="6_1_fill.sdc"):
    """The smaller of the early and late derates in percent, from the SDC that the final report read."""
    early = float(one(rf"^set_timing_derate -early {NUMBER}$", text, where))
    late = float(one(rf"^set_timing_derate -late {NUMBER}$", text, where))
    return round(min(1 - early, late - 1) * 100, 4)


# ROUTING
def route_violations(drc_text, route_log):
    """Markers left by the detailed router plus nets that break the antenna rule after its repair."""
    markers = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    counts = re.findall(r"Number of violations = ([0-9]+)", route_log)
    if not counts:
        raise ReportError("5_2_route.log: no violation count from the detailed router")
    if int(counts[-1]) != markers:
        raise ReportError(f"5_2_route.log counts {counts[-1]} violations, 5_route_drc.rpt holds {markers}")
    antennas = re.findall(r"^\[INFO ANT-0002\] Found ([0-9]+) net violations\.$", route_log, re.MULTILINE)
    if not antennas:
        raise ReportError("5_2_route.log: no antenna check after the detailed router")
    return markers + int(antennas[-1])


# AREA AND POWER
def corner_power_mw(text, corner, where="6_finish.rpt"):
    """Total power at one corner, from the first table after 'Corner: <corner>'. In the flow's
    own report the power tables follow its last 'report_power' heading, and timing paths before
    it name their corners too."""
    headings = list(re.finditer(r"report_power$", text, re.MULTILINE))
    if headings:
        text = text[headings[-1].end():]
    starts = [match.end() for match in re.finditer(rf"^Corner: {corner}$", text, re.MULTILINE)]
    if len(starts) != 1:
        raise ReportError(f"{where}: {len(starts)} power reports at the {corner} corner")
    total = re.search(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+100\.0+%", text[starts[0]:],
                      re.MULTILINE)
    if not total:
        raise ReportError(f"{where}: no total in the {corner} corner's power report")
    watts = float(total.group(4))
    if not watts > 0:
        raise ReportError(f"{where}: total power {watts} W at the {corner} corner")
    return watts * 1e3


def slow_power_mw(text, where="6_finish.rpt"):
    return corner_power_mw(text, "slow", where)


# ACTIVITY
# Power with simulated activity in training and in mission mode, each from its own report of
# flow/power.tcl, and how much of the netlist the waveforms annotated (flow/activity.py).
MODES = {"train": "training", "mission": "mission"}
ACTIVITY = ROOT / "build" / "activity"


def annotated_pins(text, where):
    """Pins that read_vcd annotated, checked against OpenSTA's own count of vcd pins."""
    pins = int(one(r"^vcd_pins ([0-9]+)\s*$", text, where))
    counted = int(one(r"^vcd\s+([0-9]+)\s*$", text, where))
    if pins != counted or pins == 0:
        raise ReportError(f"{where}: read_vcd annotated {pins} pins, the annotation report counts {counted}")
    return pins


def coverage(text, where):
    values = {}
    for name in ("flops", "flops_annotated", "drivers", "drivers_annotated", "pins_written"):
        values[name] = int(one(rf"^{name} = ([0-9]+)$", text, where))
    if not values["flops"] or not values["drivers"]:
        raise ReportError(f"{where}: no flop or no driving pin in the netlist")
    return values


def mode_figures(report_text, coverage_text, mode, report_where, coverage_where):
    """Power at each corner and the annotation's coverage in percent, for one mode."""
    counts = coverage(coverage_text, coverage_where)
    pins = annotated_pins(report_text, report_where)
    if pins != counts["pins_written"]:
        raise ReportError(f"{report_where}: read_vcd annotated {pins} of the {counts['pins_written']} pins "
                          "in the waveforms, so some pin names did not match the netlist")
    result = {}
    for corner in CORNERS:
        result[f"power_{mode}_{corner}_mw"] = round(corner_power_mw(report_text, corner, report_where), 4)
    result[f"annotated_{mode}_flops_pct"] = round(100 * counts["flops_annotated"] / counts["flops"], 1)
    result[f"annotated_{mode}_drivers_pct"] = round(100 * counts["drivers_annotated"] / counts["drivers"], 1)
    return result


def figures(work, activity=ACTIVITY):
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    results = work / "results" / DESIGN
    try:
        metrics = json.loads(read(logs / "6_report.json"))
    except ValueError as error:
        raise ReportError(f"6_report.json: {error}") from error

    # Worst slack over both corners from the flow's own metrics, checked against each corner's.
    slacks = corner_slacks(read(reports / "6_corners.rpt"))
    setup = metric(metrics, "finish__timing__setup__ws")
    hold = metric(metrics, "finish__timing__hold__ws")
    for name, overall, worst in [("setup", setup, min(s for s, _ in slacks.values())),
                                 ("hold", hold, min(h for _, h in slacks.values()))]:
        if abs(overall - worst) > 0.001:
            raise ReportError(f"worst {name} slack {overall} ns over both corners, {worst} ns corner by corner")

    result = {"setup_slack_ns": setup, "hold_slack_ns": hold}
    for corner, (corner_setup, corner_hold) in slacks.items():
        result[f"setup_slack_{corner}_ns"] = corner_setup
        result[f"hold_slack_{corner}_ns"] = corner_hold
    result["route_violations"] = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    result["derate_pct"] = derate_pct(read(results / "6_1_fill.sdc"))

    # Cells without taps, fill and the tap cells' area
    taps = metric(metrics, "finish__design__instance__count__class:tap_cell")
    result["cells"] = int(metric(metrics, "finish__design__instance__count__stdcell") - taps)
    result["cell_area_um2"] = metric(metrics, "finish__design__instance__area__stdcell") - \
        metric(metrics, "finish__design__instance__area__class:tap_cell")
    result["die_area_um2"] = metric(metrics, "finish__design__die__area")
    finish = read(reports / "6_finish.rpt")
    result["power_slow_mw"] = corner_power_mw(finish, "slow")
    result["power_fast_mw"] = corner_power_mw(finish, "fast")
    for mode, name in MODES.items():
        report = reports / f"7_power_{name}.rpt"
        summary = activity / f"{name}.coverage"
        result.update(mode_figures(read(report), read(summary), mode, report.name, summary.name))
    return result


# RECORDED RESULT
# The flow takes over half an hour, so CI reads the figures that `make flow` recorded, tied to the
# flow's inputs by their digest.
RECORD = ROOT / "flow" / "result.txt"
RECORD_HEAD = "# Generated by make flow (python3 flow/flow_bench.py --record) from the routed logic; do not edit.\n"


POWER_SCRIPT = "power.tcl"


def existing(files):
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise ReportError(f"missing flow inputs: {', '.join(missing)}")
    return files


def flow_inputs(root=ROOT):
    """The files that decide the routed logic: the RTL and the flow's own configuration."""
    scripts = [path for path in sorted((root / "flow").glob("*.tcl")) if path.name != POWER_SCRIPT]
    return existing(sorted((root / "rtl").glob("*.sv")) + sorted((root / "flow").glob("*.sdc")) + scripts
                    + [root / "flow" / "config.mk", root / "flow" / "run.sh"])


def power_inputs(root=ROOT):
    """The files that decide the simulated activity and its power, beside the routed logic.
    The link model's code, which makes the captures, is left out, so that its refactoring
    does not call for a new flow run. Its parameter set is in."""
    dv = root / "dv"
    return existing(sorted((root / "rtl").glob("*.sv")) + [root / "rtl" / "rtl.mk"]
                    + [dv / name for name in ("tb_gumtap.sv", "harness.py", "sessions.py", "sim.py", "train.py",
                                              "logic_bench.py", "power_waves.py")]
                    + [root / "tests" / "cases" / "model_tt.json", root / "flow" / "activity.py",
                       root / "flow" / POWER_SCRIPT])


def inputs_digest(root=ROOT):
    digest = hashlib.sha256()
    files = flow_inputs(root)
    files += [path for path in power_inputs(root) if path not in files]
    for path in files:
        digest.update(str(path.relative_to(root)).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def write_record(path, values, digest):
    lines = [RECORD_HEAD, f"inputs_sha256 = {digest}\n"]
    for name, value in values.items():
        lines.append(f"{name} = {value:g}\n" if isinstance(value, float) else f"{name} = {value}\n")
    Path(path).write_text("".join(lines))


RECORDED = ("setup_slack_ns", "hold_slack_ns", "route_violations", "derate_pct", "power_slow_mw", "power_fast_mw") + \
    tuple(f"power_{mode}_{corner}_mw" for mode in MODES for corner in CORNERS)


def read_record(path, digest):
    """Figures of a recorded flow result, which must belong to the present inputs."""
    text = read(path)
    if not text.startswith(RECORD_HEAD):
        raise ReportError(f"{path}: not a result written by make flow")
    values = {}
    for number, line in enumerate(text.splitlines()[1:], 2):
        match = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line)
        if not match or match.group(1) in values:
            raise ReportError(f"{path}:{number}: unreadable line {line!r}")
        values[match.group(1)] = match.group(2)
    if values.pop("inputs_sha256", None) != digest:
        raise ReportError(f"{path} was recorded for other RTL or flow files; run make flow")
    for name in RECORDED:
        if name not in values:
            raise ReportError(f"{path}: no {name}")
        float(values[name])
    return values


def stale(work):
    """Sources and flow files newer than the routed report, or than the power reports."""
    report = work / "logs" / DESIGN / "6_report.log"
    if not report.exists():
        return []
    built = report.stat().st_mtime
    newer = [str(path.relative_to(ROOT)) for path in flow_inputs() if path.stat().st_mtime > built]
    for name in MODES.values():
        power = work / "reports" / DESIGN / f"7_power_{name}.rpt"
        if power.exists():
            made = power.stat().st_mtime
            newer += [str(path.relative_to(ROOT)) for path in power_inputs() + [report]
                      if path.stat().st_mtime > made and str(path.relative_to(ROOT)) not in newer]
    return newer


def main():
    parser = argparse.ArgumentParser(description="figures of the routed logic from the flow's reports")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    parser.add_argument("--record", action="store_true", help="read the flow's reports and record them")
    parser.add_argument("--result", type=Path, default=RECORD, help="the recorded result")
    parser.add_argument("--inputs", action="store_true", help="list the flow's inputs, as make flow depends on them")
    parser.add_argument("--power-inputs", action="store_true", help="list the inputs of the simulated activity")
    parser.add_argument("--activity", type=Path, default=ACTIVITY, help="coverage of the simulated activity")
    args = parser.parse_args()

    if args.inputs or args.power_inputs:
        try:
            files = flow_inputs() if args.inputs else power_inputs()
            print(" ".join(str(path.relative_to(ROOT)) for path in files))
        except ReportError as error:
            sys.exit(f"flow_bench: {error}")
        return

    try:
        if args.record:
            newer = stale(args.work)
            if newer:
                sys.exit(f"flow_bench: the routed result is older than {', '.join(newer)}; run make flow")
            values = figures(args.work, args.activity)
            write_record(args.result, values, inputs_digest())
        values = read_record(args.result, inputs_digest())
    except (ReportError, ValueError) as error:
        sys.exit(f"flow_bench: {error}")
    for name, value in values.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
