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
FIGURES = {"setup_slack_ns": 0.2057, "hold_slack_ns": 0.133, "route_violations": 0, "derate_pct": 5.0,
           "power_slow_mw": 29.6, "power_fast_mw": 42.9, "power_train_slow_mw": 12.1, "power_train_fast_mw": 17.3,
           "power_mission_slow_mw": 4.2, "power_mission_fast_mw": 6.1}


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


POWER_FILES = ("rtl/rtl.mk", "dv/tb_gumtap.sv", "dv/harness.py", "dv/sessions.py", "dv/sim.py", "dv/train.py",
               "dv/logic_bench.py", "dv/power_waves.py", "tests/cases/model_tt.json", "flow/activity.py",
               "flow/power.tcl")


def test_digest_follows_the_inputs(tmp_path):
    for folder in ("rtl", "flow", "dv", "tests/cases"):
        (tmp_path / folder).mkdir(parents=True)
    for name in ("rtl/a.sv", "flow/x.sdc", "flow/y.tcl", "flow/config.mk", "flow/run.sh") + POWER_FILES:
        (tmp_path / name).write_text(name)
    first = flow_bench.inputs_digest(tmp_path)
    (tmp_path / "rtl/a.sv").write_text("changed")
    second = flow_bench.inputs_digest(tmp_path)
    assert second != first
    (tmp_path / "dv/sessions.py").write_text("changed")
    assert flow_bench.inputs_digest(tmp_path) != second


def test_power_script_does_not_reroute(tmp_path):
    for folder in ("rtl", "flow", "dv", "tests/cases"):
        (tmp_path / folder).mkdir(parents=True)
    for name in ("rtl/a.sv", "flow/x.sdc", "flow/y.tcl", "flow/config.mk", "flow/run.sh") + POWER_FILES:
        (tmp_path / name).write_text(name)
    routed = [path.name for path in flow_bench.flow_inputs(tmp_path)]
    assert "y.tcl" in routed and "power.tcl" not in routed
    assert "power.tcl" in [path.name for path in flow_bench.power_inputs(tmp_path)]
    (tmp_path / "dv/power_waves.py").unlink()
    with pytest.raises(ReportError, match="power_waves"):
        flow_bench.inputs_digest(tmp_path)


def test_make_depends_on_the_digested_inputs():
    listed = subprocess.run([sys.executable, str(ROOT / "flow" / "flow_bench.py"), "--inputs"],
                            capture_output=True, text=True, check=True).stdout.split()
    assert listed == [str(path.relative_to(ROOT)) for path in flow_bench.flow_inputs()]
    assert "flow/config.mk" in listed and "flow/run.sh" in listed
    assert any(name.startswith("rtl/") and name.endswith(".sv") for name in listed)

    power = subprocess.run([sys.executable, str(ROOT / "flow" / "flow_bench.py"), "--power-inputs"],
                           capture_output=True, text=True, check=True).stdout.split()
    assert power == [str(path.relative_to(ROOT)) for path in flow_bench.power_inputs()]
    assert "flow/power.tcl" in power and "flow/power.tcl" not in listed


def test_record_without_a_power_figure_fails(tmp_path):
    flow_bench.write_record(tmp_path / "result.txt",
                            {k: v for k, v in FIGURES.items() if k != "power_mission_fast_mw"}, "abc")
    with pytest.raises(ReportError, match="power_mission_fast_mw"):
        flow_bench.read_record(tmp_path / "result.txt", "abc")


# POWER REPORTS
def power_table(total, sequential="8.67e-03"):
    return f"""Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             6.66e-03   1.99e-03   3.01e-05   {sequential}  29.3%
Combinational          5.79e-03   8.58e-03   3.09e-05   1.44e-02  48.6%
----------------------------------------------------------------
Total                  1.64e-02   1.31e-02   6.60e-05   {total} 100.0%
                          55.5%      44.3%       0.2%
"""


POWER = "finish report_power\nCorner: slow\n" + power_table("2.96e-02") + "Corner: fast\n" + power_table("4.29e-02")


def test_power_of_each_corner():
    assert flow_bench.corner_power_mw(POWER, "slow") == pytest.approx(29.6)
    assert flow_bench.corner_power_mw(POWER, "fast") == pytest.approx(42.9)
    swapped = "Corner: fast\n" + power_table("4.29e-02") + "Corner: slow\n" + power_table("2.96e-02")
    assert flow_bench.corner_power_mw(swapped, "slow") == pytest.approx(29.6)
    assert flow_bench.corner_power_mw(swapped, "fast") == pytest.approx(42.9)


def test_power_after_the_timing_paths():
    paths = "Corner: slow\nStartpoint: a\nCorner: fast\nStartpoint: b\n\n" + "=" * 20 + \
        "\nfinish report_power\n" + "-" * 20 + "\n"
    assert flow_bench.corner_power_mw(paths + POWER.split("\n", 1)[1], "slow") == pytest.approx(29.6)
    assert flow_bench.corner_power_mw(paths + POWER.split("\n", 1)[1], "fast") == pytest.approx(42.9)


def test_power_with_four_digits():
    text = "Corner: slow\n" + power_table("2.9612e-02").replace("100.0%", "100.0000%")
    assert flow_bench.corner_power_mw(text, "slow") == pytest.approx(29.612)


def test_missing_or_garbled_power_fails():
    with pytest.raises(ReportError, match="0 power reports at the fast"):
        flow_bench.corner_power_mw(POWER.split("Corner: fast")[0], "fast")
    with pytest.raises(ReportError, match="no total"):
        flow_bench.corner_power_mw("Corner: slow\n" + power_table("2.96e-02").replace("Total", "Tot"), "slow")
    with pytest.raises(ReportError, match="2 power reports"):
        flow_bench.corner_power_mw(POWER + "Corner: slow\n" + power_table("1e-3"), "slow")
    with pytest.raises(ReportError, match="total power"):
        flow_bench.corner_power_mw("Corner: slow\n" + power_table("0.00e+00"), "slow")


COVERAGE = "flops = 1600\nflops_annotated = 1200\ndrivers = 10000\ndrivers_annotated = 2500\npins_written = 3000\n"
ANNOTATION = "vcd_pins 3000\nvcd          3000\nunannotated  9000\n"


def test_mode_figures():
    figures = flow_bench.mode_figures(ANNOTATION + POWER, COVERAGE, "train", "7_power_training.rpt",
                                      "training.coverage")
    assert figures == {"power_train_slow_mw": pytest.approx(29.6), "power_train_fast_mw": pytest.approx(42.9),
                       "annotated_train_flops_pct": 75.0, "annotated_train_drivers_pct": 25.0}


@pytest.mark.parametrize("annotation", [
    "vcd_pins 2999\nvcd          2999\n",                # a name in the waveforms did not match
    "vcd_pins 3000\nvcd          2990\n",                # OpenSTA counts otherwise
    "vcd_pins 3000\n",                                    # no annotation report
    "vcd_pins 0\nvcd              0\n",
])
def test_annotation_that_does_not_match_fails(annotation):
    with pytest.raises(ReportError):
        flow_bench.mode_figures(annotation + POWER, COVERAGE, "train", "report", "coverage")


def test_garbled_coverage_fails():
    with pytest.raises(ReportError, match="drivers_annotated"):
        flow_bench.mode_figures(ANNOTATION + POWER, COVERAGE.replace("drivers_annotated", "driven"), "train",
                                "report", "coverage")
    with pytest.raises(ReportError, match="no flop"):
        flow_bench.mode_figures(ANNOTATION + POWER, COVERAGE.replace("flops = 1600", "flops = 0"), "train",
                                "report", "coverage")
