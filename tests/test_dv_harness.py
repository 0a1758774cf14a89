import re
from pathlib import Path

import pytest

from dv.harness import decode_codes, decode_status, flip_mask

TESTBENCH = Path(__file__).resolve().parents[1] / "dv" / "tb_gumtap.sv"
WIDTHS = {"ctle_code": 3, "h2_code": 6, "hs_code": 6, "hs_pos": 3, "cal_en": 1, "cal_force": 2,
          "thr_e_a": 9, "thr_e_b": 9, "thr_e_x": 9, "thr_o_a": 9, "thr_o_b": 9, "thr_o_x": 9}


def pack(raw):
    """The code probe as the testbench concatenates it, most significant field first."""
    text = TESTBENCH.read_text()
    fields = re.search(r"wire \[74:0\] codes = \{([^}]*)\}", text).group(1)
    bus = 0
    for name in (name.strip() for name in fields.split(",")):
        bus = bus << WIDTHS[name] | raw[name]
    return bus


def test_every_field_lands_on_its_key():
    raw = {"ctle_code": 5, "h2_code": 0x25, "hs_code": 0x0C, "hs_pos": 3, "cal_en": 1, "cal_force": 2,
           "thr_e_a": 0x1FF, "thr_e_b": 0x100, "thr_e_x": 0x0FF, "thr_o_a": 7, "thr_o_b": 0x1F0, "thr_o_x": 0}
    codes = decode_codes(pack(raw))
    assert codes == {"ctle_code": 5, "h2_code": -5, "hs_code": 12, "hs_pos": 3, "cal_en": 1, "cal_force": 2,
                     "thr_e_a": -1, "thr_e_b": -256, "thr_e_x": 255, "thr_o_a": 7, "thr_o_b": -16, "thr_o_x": 0}


def test_sign_magnitude_zero_with_sign_bit():
    raw = dict.fromkeys(WIDTHS, 0)
    raw["hs_code"] = 0x20
    assert decode_codes(pack(raw))["hs_code"] == 0


def test_out_of_range_probe_fails():
    with pytest.raises(ValueError):
        decode_codes(1 << 75)
    with pytest.raises(ValueError):
        decode_codes(-1)


def test_status_fields():
    assert decode_status(0x0322) == {"state": "CAL", "cause": 2, "refused": 1, "prbs_locked": 1, "sliding_off": 0}
    assert decode_status(0x0406) == {"state": "LOCKED", "cause": 0, "refused": 0, "prbs_locked": 0, "sliding_off": 1}
    assert decode_status(0x0047)["state"] == "FAIL"
    assert decode_status(0x0047)["cause"] == 4
    with pytest.raises(ValueError):
        decode_status(0x10000)


def test_flip_lands_on_rx_data_of_its_slot():
    assert flip_mask(100, [100]) == 0x1
    assert flip_mask(100, [103]) == 0x8
    assert flip_mask(100, [104]) == 0x100
    assert flip_mask(100, [115]) == 0x08000000


def test_flip_outside_batch_fails():
    with pytest.raises(ValueError):
        flip_mask(100, [116])
    with pytest.raises(ValueError):
        flip_mask(100, [99])
