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
def slow_power_mw(text, where="6_finish.rpt"):
    """Total power at the slow corner, from the first table after 'Corner: slow'."""
    start = text.find("Corner: slow")
    if start < 0:
        raise ReportError(f"{where}: no power report at the slow corner")
    total = re.search(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+100\.0%", text[start:], re.MULTILINE)
    if not total:
        raise ReportError(f"{where}: no total in the slow corner's power report")
    return float(total.group(4)) * 1e3


def figures(work):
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
    result["power_slow_mw"] = slow_power_mw(read(reports / "6_finish.rpt"))
    return result


# RECORDED RESULT
# The flow takes over half an hour, so CI reads the figures that `make flow` recorded, tied to the
# flow's inputs by their digest.
RECORD = ROOT / "flow" / "result.txt"
RECORD_HEAD = "# Generated by make flow (python3 flow/flow_bench.py --record) from the routed logic; do not edit.\n"


def flow_inputs(root=ROOT):
    """The files that decide the routed logic: the RTL and the flow's own configuration."""
    files = sorted((root / "rtl").glob("*.sv")) + sorted((root / "flow").glob("*.sdc")) + \
        sorted((root / "flow").glob("*.tcl")) + [root / "flow" / "config.mk", root / "flow" / "run.sh"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise ReportError(f"missing flow inputs: {', '.join(missing)}")
    return files


def inputs_digest(root=ROOT):
    digest = hashlib.sha256()
    for path in flow_inputs(root):
        digest.update(str(path.relative_to(root)).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def write_record(path, values, digest):
    lines = [RECORD_HEAD, f"inputs_sha256 = {digest}\n"]
    for name, value in values.items():
        lines.append(f"{name} = {value:g}\n" if isinstance(value, float) else f"{name} = {value}\n")
    Path(path).write_text("".join(lines))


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
    for name in ("setup_slack_ns", "hold_slack_ns", "route_violations", "derate_pct"):
        if name not in values:
            raise ReportError(f"{path}: no {name}")
        float(values[name])
    return values


def stale(work):
    """Sources and flow files newer than the routed report."""
    report = work / "logs" / DESIGN / "6_report.log"
    if not report.exists():
        return []
    built = report.stat().st_mtime
    return [str(path.relative_to(ROOT)) for path in flow_inputs() if path.stat().st_mtime > built]


def main():
    parser = argparse.ArgumentParser(description="figures of the routed logic from the flow's reports")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    parser.add_argument("--record", action="store_true", help="read the flow's reports and record them")
    parser.add_argument("--result", type=Path, default=RECORD, help="the recorded result")
    parser.add_argument("--inputs", action="store_true", help="list the flow's inputs, as make flow depends on them")
    args = parser.parse_args()

    if args.inputs:
        try:
            print(" ".join(str(path.relative_to(ROOT)) for path in flow_inputs()))
        except ReportError as error:
            sys.exit(f"flow_bench: {error}")
        return

    try:
        if args.record:
            newer = stale(args.work)
            if newer:
                sys.exit(f"flow_bench: the routed result is older than {', '.join(newer)}; run make flow")
            values = figures(args.work)
            write_record(args.result, values, inputs_digest())
        values = read_record(args.result, inputs_digest())
    except (ReportError, ValueError) as error:
        sys.exit(f"flow_bench: {error}")
    for name, value in values.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
