import pytest

from dv import sim
from dv.train import train

TARGET = "dv-rtl-files:\n\t@echo $(RTL_FILES)\n"


def project(tmp_path, files, listed):
    (tmp_path / "Makefile").write_text(f"RTL_FILES := {listed}\n" + TARGET)
    for name in files:
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("module m; endmodule\n")
    return tmp_path


def test_listed_files_in_order(tmp_path):
    root = project(tmp_path, ["rtl/b.sv", "rtl/a.sv"], "rtl/b.sv rtl/a.sv")
    assert sim.rtl_files(root) == [root / "rtl/b.sv", root / "rtl/a.sv"]


def test_missing_file_fails(tmp_path):
    root = project(tmp_path, ["rtl/a.sv"], "rtl/a.sv rtl/gone.sv")
    with pytest.raises(sim.SimulationError, match="gone.sv"):
        sim.rtl_files(root)


def test_empty_list_fails(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.rtl_files(project(tmp_path, [], ""))


def test_no_makefile_fails(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.rtl_files(tmp_path)


def test_failure_line_is_the_last_error(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("start\nValueError: first\nmore\nRuntimeError: unknown code output\nend\n")
    assert sim.failure_line(log) == "RuntimeError: unknown code output"
    assert sim.failure_line(tmp_path / "none.log").startswith("no log")


def test_train_refuses_bad_arguments(tmp_path):
    params = tmp_path / "params.json"
    params.write_text("{}")
    with pytest.raises(ValueError):
        train(params, 5, divider_phase=4, out_dir=tmp_path)
    with pytest.raises(ValueError):
        train(params, 5, ctle_code=8, out_dir=tmp_path)
    with pytest.raises(FileNotFoundError):
        train(tmp_path / "missing.json", 5, out_dir=tmp_path)


@pytest.mark.parametrize("writes", [[(0x20, 1)], [(0x1E,)], [(0x1E, 1 << 16)], [(0x1E, 1, 2, 3)], [(-1, 0)]])
def test_train_refuses_bad_register_writes(tmp_path, writes):
    params = tmp_path / "params.json"
    params.write_text("{}")
    with pytest.raises(ValueError, match="register write"):
        train(params, 5, out_dir=tmp_path, writes=writes)
