from pathlib import Path

import pytest

from dv import sim
from dv.train import train

CASES = Path(__file__).resolve().parent / "cases"

# Capture k (UI 4k) carries data k mod 16 and error signs 15 - (k mod 16).
FAKE_LINK = '''
class Link:
    echo_cursor = 5
    ui = 625e-12

    def __init__(self):
        self.offsets = {}
        self.count = 0

    @classmethod
    def from_file(cls, path, echo_ui=5, pattern="prbs31", seed=1, noise=True):
        return cls()

    def capture(self, codes):
        data = self.count % 16
        self.count += 1
        return data, 15 - data

    def cursors(self, code):
        return [[0.0] * 8, [0.0] * 8]
'''


@pytest.fixture
def fake_project(tmp_path, monkeypatch):
    package = tmp_path / "fake" / "model"
    package.mkdir(parents=True)
    (package / "__init__.py").write_text("")
    (package / "link.py").write_text(FAKE_LINK)
    (package / "pulse.py").write_text("PRECURSORS = 3\n")
    monkeypatch.syspath_prepend(str(tmp_path / "fake"))
    monkeypatch.setattr(sim, "rtl_files", lambda: [CASES / "dv_echo_logic.sv"])
    params = tmp_path / "params.json"
    params.write_text("{}")
    return params


@pytest.mark.parametrize("phase", [0, 3])
def test_captures_reach_the_logic_in_order(fake_project, tmp_path, phase):
    result = train(fake_project, 5, uis=1024, hold_uis=512, divider_phase=phase, out_dir=tmp_path / "run")
    assert result["state"] == "LOCKED"
    assert result["start_ui"] % 16 == 4 * phase
    assert len(result["trace"]) >= 3
    for ui, codes in result["trace"]:
        first = ui + result["start_ui"]

        # At the clk100 edge before this batch the logic has captured slots 0 to 2 of the
        # previous batch, so the newest two are UI first - 8 and first - 12.
        newest, older = (first - 8) // 4 % 16, (first - 12) // 4 % 16
        assert codes["thr_e_a"] == newest << 4 | older
        assert codes["thr_e_b"] == (15 - newest) << 4 | (15 - older)
