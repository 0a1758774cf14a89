import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "crossed" / "gumtap.toml"
COMMIT = "0123456789abcdef0123456789abcdef01234567"

spec = importlib.util.spec_from_file_location("crossed_record", ROOT / "signoff" / "crossed" / "record.py")
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)

LANE_LOG = """lane power-up: 412 nodes, vbn 0.9661 V
prbs_errors = 0
prbs_bits = 162
eye_height_mv = 382.7
energy_pj_per_bit = 19.88
model_eye_error_pct = -0.73
bus_order_errors = 0
pad_mean_mv = -5.4
tap_position_error = 0
train_state = 4
"""


@pytest.fixture(scope="module")
def rows():
    return record.load_config(CONFIG)[0]


def lane_run(text=LANE_LOG, corner="ss_cold"):
    return record.Run("lane", corner, figures=record.parse_figures(text))


def missed(runs, rows):
    return {(label, row.name if row else None) for label, row, _ in record.judge(runs, rows)[0]}


# CONFIGURATION

def test_rows_come_through_both_includes(rows):
    held = {row.name: row.everywhere for row in rows}
    assert held["prbs_errors"] and held["lane_bus_order"] and held["threshold_memory"]
    assert held["slicer_offset"]  # names tt, ss and ff, so every corner
    assert not held["energy"] and not held["eye_height_ss"] and not held["prbs_errors_tt"]


# PARSING

def test_parse_known_answer():
    figures = record.parse_figures(LANE_LOG + "echo3_cursor = -5\nstack = 12 bytes.\n")
    assert figures["eye_height_mv"] == [382.7]
    assert figures["prbs_bits"] == [162.0]
    assert figures["model_eye_error_pct"] == [-0.73]
    assert figures["echo3_cursor"] == [-5.0]
    assert "stack" not in figures
    assert "lane" not in figures


def test_garbled_and_failed_figures_are_nan():
    figures = record.parse_figures("eye_height_mv = 38x.7\nprbs_bits =\nmeas tran vup find v(a) at=5n failed!\n"
                                   "Error: measure  vdown  (FIND) : out of interval\n")
    assert math.isnan(figures["eye_height_mv"][0])
    assert math.isnan(figures["prbs_bits"][0])
    assert math.isnan(figures["vup"][0]) and math.isnan(figures["vdown"][0])


def test_every_value_under_a_name_is_kept():
    assert record.parse_figures("memory_mv = 1.0\nmemory_mv = 4.0\n")["memory_mv"] == [1.0, 4.0]


def test_summary_lines():
    text = ("lane ss_cold: prbs_errors=0, eye_height_mv=382.7\n"
            "lane ff_hot_low: the command of bench lane exited with 1: lane bench failed; see x/command.log\n"
            "slicer ss_cold mismatch: 2 of 20 runs failed: ngspice: a trip lies outside its ramp\n"
            "row prbs_errors, met: 0 bits (at most 0) at ss_cold\n")
    outcomes = record.parse_summaries(text)
    assert outcomes[("lane", "ss_cold")] is None
    assert "exited with 1" in outcomes[("lane", "ff_hot_low")]
    assert outcomes[("slicer", "ss_cold")].startswith("2 of 20")
    assert ("row", "prbs_errors,") not in outcomes and len(outcomes) == 3


# JUDGEMENT

def test_clean_lane_meets_every_row(rows):
    assert missed([lane_run()], rows) == set()


@pytest.mark.parametrize("line, row", [
    ("prbs_errors = 1", "prbs_errors"),
    ("prbs_bits = 126", "prbs_bits"),
    ("bus_order_errors = 3", "lane_bus_order"),
    ("pad_mean_mv = 10.5", "lane_pad_balance"),
    ("pad_mean_mv = -10.5", "lane_pad_balance"),
    ("model_eye_error_pct = 20.5", "model_eye_agreement"),
    ("tap_position_error = 1", "lane_tap_on_echo"),
    ("model_eye_error_pct = -20.5", "model_eye_agreement"),
])
def test_each_limit_is_judged(rows, line, row):
    name = line.split()[0]
    text = "\n".join(line if each.startswith(name + " ") else each for each in LANE_LOG.splitlines())
    assert missed([lane_run(text)], rows) == {("ss_cold", row)}


def test_missing_and_garbled_figures_miss(rows):
    text = LANE_LOG.replace("prbs_errors = 0\n", "").replace("prbs_bits = 162", "prbs_bits = 16 2")
    assert missed([lane_run(text)], rows) == {("ss_cold", "prbs_errors"), ("ss_cold", "prbs_bits")}


def test_row_of_other_corners_is_reference_only(rows):
    run = lane_run(LANE_LOG.replace("energy_pj_per_bit = 19.88", "energy_pj_per_bit = 29.5"))
    misses, stretch, reference = record.judge([run], rows)
    assert not misses and not stretch
    assert any(row.name == "energy" and "would miss" in text for _, row, text in reference)
    assert not any(row.name == "energy" for _, row, _ in record.judge([lane_run(corner="tt")], rows)[2])
    _, _, reference = record.judge([lane_run(LANE_LOG.replace("energy_pj_per_bit = 19.88\n", ""))], rows)
    assert any(row.name == "energy" and "not printed" in text for _, row, text in reference)


def test_stretch_row_is_listed_apart(rows):
    run = lane_run(LANE_LOG.replace("eye_height_mv = 382.7", "eye_height_mv = 39.0"))
    misses, stretch, _ = record.judge([run], rows)
    assert not misses
    assert [row.name for _, row, _ in stretch] == ["eye_height_every_corner"]


@pytest.mark.parametrize("offsets", [(5.0, 13.0), (13.0, 5.0)])
def test_worst_sample_misses_in_either_order(rows, offsets):
    runs = [record.Run("slicer", "ss_cold", seed, {"offset_mv": [value]}) for seed, value in enumerate(offsets, 1)]
    assert missed(runs, rows) == {(f"ss_cold sample {offsets.index(13.0) + 1}", "slicer_offset")}


def test_any_value_under_a_name_is_judged(rows):
    run = record.Run("thmem", "ss_cold", figures={"memory_mv": [1.0, 3.5]})
    assert missed([run], rows) == {("ss_cold", "threshold_memory")}


def test_failed_run_is_a_miss_even_with_good_figures(rows):
    run = lane_run()
    run.fault = "the command of bench lane exited with 1"
    assert missed([run], rows) == {("ss_cold", None)}


# COLLECTION AND RECORD

def write_run(out, bench, corner, text, name="command.log"):
    folder = out / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def make_out(tmp_path, summaries, dirty=False):
    out = tmp_path / "lane-model"
    out.mkdir()
    (tmp_path / "lane-model.tree").write_text(COMMIT + "\n" + (" M Makefile\n" if dirty else ""))
    (tmp_path / "lane-model.log").write_text(summaries)
    return out


def test_collect_flags_missing_folder_and_missing_outcome(tmp_path, rows):
    out = make_out(tmp_path, "lane ss_cold: prbs_errors=0\n")
    write_run(out, "lane", "ss_cold", LANE_LOG)
    write_run(out, "lane", "ss_rc_low", LANE_LOG)
    entries = record.load_config(CONFIG)[1]
    runs = record.collect(out, "lane ss_cold: prbs_errors=0\nlane ff_hot_low: prbs_errors=0\n", ["lane"],
                          ["ss_cold", "ff_hot_low", "ss_rc_low"], entries, rows)
    faults = {run.corner: run.fault for run in runs}
    assert faults["ss_cold"] is None
    assert "no command.log" in faults["ff_hot_low"]
    assert "no outcome" in faults["ss_rc_low"]


def test_sampled_bench_expects_every_sample(tmp_path, rows):
    out = make_out(tmp_path, "")
    entries = record.load_config(CONFIG)[1]
    for seed in (1, 2):
        write_run(out, "slicer", f"ss_cold_sample_{seed}", "offset_mv = 4.0\n", "run.log")
    runs = record.collect(out, "slicer ss_cold mismatch: offset_mv=4..4\n", ["slicer"], ["ss_cold"], entries, rows)
    assert len(runs) == 20
    assert [run.sample for run in runs if run.fault] == list(range(3, 21))


def test_main_writes_record_and_fails_on_a_miss(tmp_path):
    out = make_out(tmp_path, "lane ss_cold: prbs_errors=0\nlane ff_hot_low: prbs_errors=2\n", dirty=True)
    write_run(out, "lane", "ss_cold", LANE_LOG)
    write_run(out, "lane", "ff_hot_low", LANE_LOG.replace("prbs_errors = 0", "prbs_errors = 2"))
    target = tmp_path / "record.md"
    target.write_text("# Crossed-corner record\n\nold\n\n## thmem\n\nkept section\n\n## lane\n\nold lane\n")
    code = record.main(["--config", str(CONFIG), "--out", str(out), "--benches", "lane",
                        "--corners", "ss_cold", "ff_hot_low", "--record", str(target)])
    text = target.read_text()
    assert code == 1
    assert "make crossed" in text and COMMIT in text and "with uncommitted changes" in text and str(out) in text
    assert "kept section" in text and "old lane" not in text
    assert "- ff_hot_low: prbs_errors, prbs_errors = 2, over, against at most 0 bits" in text
    assert "| prbs_errors | 0 | 2 |" in text


def test_main_passes_when_every_row_is_met(tmp_path):
    out = make_out(tmp_path, "lane ss_cold: prbs_errors=0\n")
    write_run(out, "lane", "ss_cold", LANE_LOG)
    target = tmp_path / "record.md"
    code = record.main(["--config", str(CONFIG), "--out", str(out), "--benches", "lane", "--corners", "ss_cold",
                        "--record", str(target)])
    assert code == 0
    assert "with no uncommitted changes" in target.read_text()


def test_main_without_tree_state_fails(tmp_path):
    out = make_out(tmp_path, "lane ss_cold: prbs_errors=0\n")
    write_run(out, "lane", "ss_cold", LANE_LOG)
    (tmp_path / "lane-model.tree").unlink()
    target = tmp_path / "record.md"
    code = record.main(["--config", str(CONFIG), "--out", str(out), "--benches", "lane", "--corners", "ss_cold",
                        "--record", str(target)])
    assert code == 2 and not target.exists()


def test_failed_samples_are_told_apart(tmp_path, rows):
    out = make_out(tmp_path, "")
    entries = record.load_config(CONFIG)[1]
    for seed in range(1, 21):
        text = "Error: false operating point\n" if seed in (4, 9) else f"offset_mv = {seed / 4}\n"
        write_run(out, "slicer", f"ss_cold_sample_{seed}", text, "run.log")
    summary = "slicer ss_cold mismatch: 2 of 20 runs failed: ngspice: Error: false operating point; see x\n"
    runs = record.collect(out, summary, ["slicer"], ["ss_cold"], entries, rows)
    assert [run.sample for run in runs if run.fault and not run.group] == [4, 9]
    assert sum(run.group for run in runs) == 1
    assert missed(runs, rows) == {("ss_cold", None), ("ss_cold sample 4", None), ("ss_cold sample 4", "slicer_offset"),
                                  ("ss_cold sample 9", None), ("ss_cold sample 9", "slicer_offset")}
