import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import flow_bench  # noqa: E402
from flow_bench import ReportError  # noqa: E402

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0002] Found 1 net violations.
"""
DRC = """violation type: Short
  srcs: net1 net2
  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1
violation type: Metal Spacing
  srcs: net3
  bbox = ( 5, 6 ) - ( 7, 8 ) on Layer met2
"""


def test_missing_reports_fail(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "flow_bench.py"), "--record", "--work", str(tmp_path),
                             "--result", str(tmp_path / "result.txt")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert "setup_slack_ns" not in result.stdout


def test_violations_count_the_last_pass():
    assert flow_bench.route_violations(DRC, ROUTE_LOG) == 3


def test_violation_count_must_match_the_markers():
    with pytest.raises(ReportError, match="holds 1"):
        flow_bench.route_violations(DRC.split("violation type: Metal")[0], ROUTE_LOG)


def test_derate_is_the_smaller_side():
    assert flow_bench.derate_pct("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n") == \
        pytest.approx(5.0)
    assert flow_bench.derate_pct("set_timing_derate -early 0.9700\nset_timing_derate -late 1.0500\n") == \
        pytest.approx(3.0)


def test_missing_derate_fails():
    with pytest.raises(ReportError, match="early"):
        flow_bench.derate_pct("set_timing_derate -late 1.0500\n")


def test_both_corners_are_needed():
    with pytest.raises(ReportError, match="fast"):
        flow_bench.corner_slacks("corner slow setup_slack_ns 0.1200 hold_slack_ns 0.1100\n")


# RECORDED RESULT
FIGURES = {"setup_slack_ns": 0.2057, "hold_slack_ns": 0.133, "route_violations": 0, "derate_pct": 5.0}


def test_record_reads_back(tmp_path):
    flow_bench.write_record(tmp_path / "result.txt", FIGURES, "abc")
    values = flow_bench.read_record(tmp_path / "result.txt", "abc")
    assert float(values["setup_slack_ns"]) == pytest.approx(0.2057)
    assert float(values["hold_slack_ns"]) == pytest.approx(0.133)
    assert values["route_violations"] == "0"


def test_record_of_other_inputs_fails(tmp_path):
    flow_bench.write_record(tmp_path / "result.txt", FIGURES, "abc")
    with pytest.raises(ReportError, match="other RTL"):
        flow_bench.read_record(tmp_path / "result.txt", "abd")


def test_garbled_record_fails(tmp_path):
    flow_bench.write_record(tmp_path / "result.txt", FIGURES, "abc")
    path = tmp_path / "result.txt"
    path.write_text(path.read_text().replace("hold_slack_ns = 0.133", "hold_slack_ns 0.133"))
    with pytest.raises(ReportError, match="unreadable"):
        flow_bench.read_record(path, "abc")


def test_record_without_a_figure_fails(tmp_path):
    flow_bench.write_record(tmp_path / "result.txt", {k: v for k, v in FIGURES.items() if k != "derate_pct"}, "abc")
    with pytest.raises(ReportError, match="derate_pct"):
        flow_bench.read_record(tmp_path / "result.txt", "abc")


def test_missing_record_fails(tmp_path):
    with pytest.raises(ReportError, match="cannot read"):
        flow_bench.read_record(tmp_path / "result.txt", "abc")


def test_digest_follows_the_inputs(tmp_path):
    for folder in ("rtl", "flow"):
        (tmp_path / folder).mkdir()
    for name in ("rtl/a.sv", "flow/x.sdc", "flow/y.tcl", "flow/config.mk", "flow/run.sh"):
        (tmp_path / name).write_text(name)
    first = flow_bench.inputs_digest(tmp_path)
    (tmp_path / "rtl/a.sv").write_text("changed")
    assert flow_bench.inputs_digest(tmp_path) != first


def test_make_depends_on_the_digested_inputs():
    listed = subprocess.run([sys.executable, str(ROOT / "flow" / "flow_bench.py"), "--inputs"],
                            capture_output=True, text=True, check=True).stdout.split()
    assert listed == [str(path.relative_to(ROOT)) for path in flow_bench.flow_inputs()]
    assert "flow/config.mk" in listed and "flow/run.sh" in listed
    assert any(name.startswith("rtl/") and name.endswith(".sv") for name in listed)
