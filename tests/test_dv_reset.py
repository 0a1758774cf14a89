import pytest

from dv.reset_bench import OUTPUTS, ResetTestError, parse_log, simulate, width

TOTAL = width(OUTPUTS)
DIGITS = (TOTAL + 3) // 4


def log(mask, samples=3200):
    return f"unknown_mask {mask:0{DIGITS}x}\nsamples {samples}\n"


def test_clean_log_has_no_names():
    assert parse_log(log(0)) == []


def test_mask_ends_map_to_first_and_last_outputs():
    assert parse_log(log(1 << (TOTAL - 1))) == ["reg_rdata[15]"]
    assert parse_log(log(1)) == ["status[0]"]
    assert parse_log(log(0b11 << 16)) == ["prbs_errors[0]", "prbs_errors[1]"]


def test_single_bit_output_has_no_index():
    position = sum(bits for name, bits in OUTPUTS[OUTPUTS.index(("word_valid", 1)) + 1:])
    assert parse_log(log(1 << position)) == ["word_valid"]


@pytest.mark.parametrize("text", [
    "",
    "samples 10\n",
    "unknown_mask 0\nsamples 10\n",
    log(0).replace("0", "x", 1),
    log(0, samples=0),
    log(0) + log(0),
])
def test_garbled_log_fails(text):
    with pytest.raises(ValueError):
        parse_log(text)


PORTS = """module gumtap_logic (
  input clk400, input clk100, input rst_n, input [3:0] rx_data, input [3:0] rx_err,
  input [4:0] reg_addr, input [15:0] reg_wdata, input reg_we, output [15:0] reg_rdata,
  output [2:0] ctle_code, output [5:0] h2_code, output [5:0] hs_code, output [2:0] hs_pos,
  output [8:0] thr_e_a, thr_e_b, thr_e_x, thr_o_a, thr_o_b, thr_o_x,
  output cal_en, output [1:0] cal_force, output reg [15:0] word, output word_valid,
  output [15:0] prbs_errors, output [15:0] status);
  assign {reg_rdata, ctle_code, h2_code, hs_code, hs_pos, thr_e_a, thr_e_b, thr_e_x,
          thr_o_a, thr_o_b, thr_o_x, cal_en, cal_force, word_valid, prbs_errors, status} = '0;
"""


def test_unreset_flop_is_named(tmp_path):
    dut = tmp_path / "dut.sv"
    dut.write_text(PORTS + "  always @(posedge clk100) word <= {rx_data, word[15:4]};\nendmodule\n")
    assert simulate([dut], tmp_path) == [f"word[{bit}]" for bit in range(16)]


def test_reset_flop_is_clean(tmp_path):
    dut = tmp_path / "dut.sv"
    dut.write_text(PORTS + "  always @(posedge clk100 or negedge rst_n)\n"
                   "    if (!rst_n) word <= '0; else word <= {rx_data, word[15:4]};\nendmodule\n")
    assert simulate([dut], tmp_path) == []


def test_broken_source_fails(tmp_path):
    dut = tmp_path / "dut.sv"
    dut.write_text("module gumtap_logic (input clk400;\n")
    with pytest.raises(ResetTestError):
        simulate([dut], tmp_path)
