import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CHECK = BENCHES / "slicer_op.inc"

# nominal points of the slicer bench on the extracted summer (run folder opcheck/probe-op-nom)
REAL = {
    "tt": dict(supply=1.8, bias=0.966, summer=1.363, pad=1.102, supply_ma=8.40, rep=1.4034, vref=1.4,
               tail=0.867, pg=0.770),
    "ss": dict(supply=1.71, bias=1.007, summer=1.317, pad=1.047, supply_ma=7.75, rep=1.3323, vref=1.33,
               tail=0.839, pg=0.844),
    "ff": dict(supply=1.89, bias=0.935, summer=1.420, pad=1.157, supply_ma=9.13, rep=1.4744, vref=1.47,
               tail=0.886, pg=0.758),
}
TAIL_WINDOWS = {"tt": (0.84, 0.90), "ss": (0.81, 0.87), "ff": (0.86, 0.91)}
INNER = ("rep", "vref", "tail", "pg")


def run_check(folder, point, missing=()):
    """Run the bench's check on a deck whose nodes are forced to point. True when it passes."""
    inner = {"rep": "rep", "vref": "vref", "tail": "vtail", "pg": "pg"}
    deck = [
        "* forced operating point",
        f"Vdd vdd 0 {point['supply']}",
        f"Rdd vdd 0 {point['supply'] / (point['supply_ma'] / 1000)}",
        f"Vbn vbn 0 {point['bias']}",
        f"Vsp sump 0 {point['summer']}",
        f"Vsn sumn 0 {point['summer']}",
        f"Vpp padp 0 {point['pad']}",
        f"Vpn padn 0 {point['pad']}",
        "Xsum 0 point",
        ".subckt point vss",
        *(f"V{name} {node} vss {point[name]}" for name, node in inner.items() if name not in missing),
        ".ends",
        ".control",
        "set num_threads=1",
        "save v(vdd) v(sump) v(sumn) v(vbn) v(padp) v(padn) i(vdd)",
        "save v(xsum.rep) v(xsum.vref) v(xsum.vtail) v(xsum.pg)",
        "tran 10p 20p",
        f".include {CHECK}",
        'echo "check passed"',
        ".endc",
        ".end",
    ]
    (folder / "check.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    passed = result.returncode == 0 and "check passed" in log and "false operating point" not in log
    failed = result.returncode != 0 and "Error: false operating point" in log and "check passed" not in log
    assert passed != failed, log
    return passed


@pytest.mark.parametrize("corner", REAL)
def test_real_point_passes(tmp_path, corner):
    assert run_check(tmp_path, REAL[corner])


@pytest.mark.parametrize("corner", REAL)
@pytest.mark.parametrize("offset", [0.2, -0.2])
def test_railed_loop_fails(tmp_path, corner, offset):
    # the railed loop of the summer notes, whose 1.53 V at the summer output the other windows pass
    point = dict(REAL[corner], rep=REAL[corner]["vref"] + offset, summer=1.53)
    assert not run_check(tmp_path, point)


@pytest.mark.parametrize("offset, passes", [(0.025, True), (-0.025, True), (0.035, False), (-0.035, False)])
def test_loop_window(tmp_path, offset, passes):
    point = dict(REAL["ff"], rep=REAL["ff"]["vref"] + offset)
    assert run_check(tmp_path, point) is passes


@pytest.mark.parametrize("corner", REAL)
@pytest.mark.parametrize("edge, shift, passes", [(0, -0.005, False), (0, 0.005, True), (1, -0.005, True),
                                                 (1, 0.005, False)])
def test_tail_window(tmp_path, corner, edge, shift, passes):
    point = dict(REAL[corner], tail=TAIL_WINDOWS[corner][edge] + shift)
    assert run_check(tmp_path, point) is passes


def test_tail_of_another_corner_fails(tmp_path):
    # the ss tail at the ff supply
    assert not run_check(tmp_path, dict(REAL["ff"], tail=REAL["ss"]["tail"]))


def test_unknown_supply_fails(tmp_path):
    assert not run_check(tmp_path, dict(REAL["tt"], supply=1.75))


def test_false_start_fails(tmp_path):
    # the false point of gmin stepping at ff (slicer notes): bias line and summer near 0 V
    point = dict(REAL["ff"], bias=0.009, summer=0.16, pad=0.12, supply_ma=591, rep=0.04, tail=1.18, pg=1.13)
    assert not run_check(tmp_path, point)


@pytest.mark.parametrize("missing", [("rep",), ("vref",), ("rep", "vref"), ("tail",)])
def test_missing_node_fails(tmp_path, missing):
    assert not run_check(tmp_path, REAL["ff"], missing)


def test_bench_runs_the_check():
    deck = (BENCHES / "slicer.sp").read_text()
    control = deck[deck.index(".control"):]
    assert re.search(r"^tran .*\n(.*\n)*\.include slicer_op\.inc\n(.*\n)*while step < 9", control, re.M)
    saved = " ".join(re.findall(r"^save (.*)", control, re.M))
    for node in re.findall(r"v\((xsum\.\w+)\)", CHECK.read_text()):
        assert f"v({node})" in saved
