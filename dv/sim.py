import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

TOPLEVEL = "tb_gumtap"
TESTBENCH = ROOT / "dv" / "tb_gumtap.sv"
SEED = 1


class SimulationError(RuntimeError):
    pass


def tail(path, lines=30):
    try:
        return "".join(Path(path).read_text(errors="replace").splitlines(True)[-lines:])
    except OSError:
        return f"(no log at {path})"


def failure_line(path):
    """The last error line that cocotb or Python logged, for a one-line report."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError:
        return f"no log at {path}"
    for line in reversed(lines):
        text = line.strip()
        if "Error" in text or "Exception" in text or "error:" in text:
            return text
    return "no error line in the log"


def rtl_files(root=ROOT):
    """RTL_FILES as rtl/rtl.mk defines it, each checked to exist."""
    command = ["make", "-s", "--no-print-directory", "-C", str(root), "dv-rtl-files"]
    try:
        listing = subprocess.run(command, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise SimulationError(f"can't list RTL_FILES: {error}") from error
    files = [root / name for name in listing.split()]
    if not files:
        raise SimulationError("RTL_FILES is empty (rtl/rtl.mk missing?)")
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise SimulationError(f"RTL files missing: {' '.join(missing)}")
    return files


_built = set()


def build(out_dir):
    """Compiles the RTL and the testbench once per process into out_dir/build."""
    from cocotb_tools.runner import get_runner

    build_dir = Path(out_dir).resolve() / "build"
    if build_dir in _built:
        return build_dir
    build_dir.mkdir(parents=True, exist_ok=True)
    sources = rtl_files() + [TESTBENCH]
    runner = get_runner("icarus")
    log = build_dir / "build.log"
    try:
        runner.build(sources=sources, hdl_toplevel=TOPLEVEL, build_dir=build_dir, always=True,
                     timescale=("1ns", "1ps"), log_file=log)
    except (RuntimeError, SystemExit) as error:
        raise SimulationError(f"Icarus build failed ({error}):\n{tail(log)}") from error
    _built.add(build_dir)
    return build_dir


def waveform_runner():
    """An Icarus runner whose simulation may write VCD. cocotb's runner passes vvp -none unless
    it is asked for its own FST dump, and -none silences the testbench's $dumpfile as well."""
    from cocotb_tools.runner import Icarus

    class VcdIcarus(Icarus):
        def _test_command(self):
            return [[word for word in command if word != "-none"] + ["-vcd"] for command in super()._test_command()]

    return VcdIcarus()


def run(session, config, out_dir, name):
    """Runs the cocotb test `session` of dv/sessions.py with config; returns its result dict."""
    from cocotb_tools.runner import get_results, get_runner

    build_dir = build(out_dir)
    test_dir = Path(out_dir).resolve() / name
    test_dir.mkdir(parents=True, exist_ok=True)
    config = dict(config, result=str(test_dir / "result.json"))
    config_path = test_dir / "config.json"
    config_path.write_text(json.dumps(config, indent=1))
    result_path = Path(config["result"])
    result_path.unlink(missing_ok=True)
    results_xml = test_dir / "results.xml"
    log = test_dir / "sim.log"

    runner = get_runner("icarus")
    plusargs = [f"+divider_phase={config.get('divider_phase', 0)}"]
    if config.get("vcd"):
        runner = waveform_runner()
        plusargs.append(f"+vcd={Path(config['vcd']).resolve()}")
    try:
        runner.test(test_module="dv.sessions", hdl_toplevel=TOPLEVEL, hdl_toplevel_lang="verilog", testcase=session, build_dir=build_dir,
                    test_dir=test_dir, results_xml=str(results_xml), plusargs=plusargs, seed=SEED,
                    extra_env={"DV_CONFIG": str(config_path), "PYTHONHASHSEED": "0"}, log_file=log)
    except (RuntimeError, SystemExit) as error:
        raise SimulationError(f"{name}: simulation failed, {failure_line(log)}\n{tail(log)}") from error
    try:
        tests, failed = get_results(results_xml)
    except RuntimeError as error:
        raise SimulationError(f"{name}: no results ({error}):\n{tail(log)}") from error
    if tests != 1 or failed:
        raise SimulationError(f"{name}: session {session} failed, {failure_line(log)}\n{tail(log)}")
    if not result_path.is_file():
        raise SimulationError(f"{name}: session {session} wrote no result")
    result = json.loads(result_path.read_text())
    if result.get("stray_changes"):
        raise SimulationError(f"{name}: codes changed off the clk100 rising edge "
                              f"({result['stray_changes']} times), which the batched stream can't follow")
    return result
