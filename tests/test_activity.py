import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import activity  # noqa: E402
from activity import ActivityError  # noqa: E402

NETLIST = r"""module gumtap_logic (clk100,
    rx_data,
    word);
 input clk100;
 input [1:0] rx_data;
 output [1:0] word;

 wire \stats.valid ;
 sky130_fd_sc_hd__dfrtp_1 \stats.count[1]$_DFF_PN0_  (.D(rx_data[0]),
    .Q(net5),
    .RESET_B(net1),
    .CLK(clknet_0_gated));
 sky130_fd_sc_hd__dfxbp_1 \stats.flag$_DFF_P_  (.D(rx_data[1]),
    .Q(net6),
    .Q_N(net7),
    .CLK(clk100));
 sky130_fd_sc_hd__buf_2 output3 (.A(net5),
    .X(\stats.valid ));
 sky130_fd_sc_hd__dlclkp_1 \train_gate.gate  (.CLK(clk100),
    .GATE(en),
    .GCLK(gated));
 sky130_fd_sc_hd__clkbuf_4 clkbuf_0_gated (.A(gated),
    .X(clknet_0_gated));
 sky130_fd_sc_hd__clkinv_2 inv_1 (.A(clk100),
    .Y(clk_b));
 sky130_fd_sc_hd__nand2_1 _12_ (.A(net5),
    .B(rx_data[1]),
    .Y(_05_));
 sky130_fd_sc_hd__conb_1 tie (.HI(one));
 sky130_fd_sc_hd__dfstp_1 \search.phase[0]$_DFF_PN1_  (.D(_07_),
    .Q(\search.phase[0] ),
    .SET_B(net1),
    .CLK(clk100));
 sky130_fd_sc_hd__dfrtp_1 \search.phase[4]$_DFF_PN0_  (.D(_08_),
    .Q(net9),
    .RESET_B(net1),
    .CLK(clk100));
endmodule
"""

SIGNALS = {"clk100": (1, 0, 0), "rx_data": (2, 1, 0), "stats.count": (4, 3, 0), "stats.valid": (1, 0, 0),
           "stats.flag": (1, 0, 0), "train_gate.gated_clk": (1, 0, 0), "search.phase": (3, 2, 0)}

VCD = """$date today $end
$timescale
  1ps
$end
$scope module tb_gumtap $end
$var reg 1 ~ stim $end
$scope module dut $end
$var wire 1 ! clk100 $end
$var wire 2 " rx_data [1:0] $end
$scope module stats $end
$var reg 4 # count [3:0] $end
$var wire 1 $ valid $end
$var reg 1 % flag $end
$upscope $end
$scope module train_gate $end
$var wire 1 & gated_clk $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
b0 "
b0 #
0$
0%
0&
$end
#5000
1!
b10 "
b10 #
1&
1%
#10000
0!
0&
b0 #
#15000
1!
b1 #
#20000
0!
"""


def test_names_as_opensta_spells_them():
    assert activity.sta_name("\\stats.count[1]$_DFF_PN0_ ") == "stats.count\\[1\\]$_DFF_PN0_"
    assert activity.sta_name("_12_") == "_12_"
    assert activity.unescape("\\stats.valid ") == "stats.valid"


def test_bits_of_a_vector():
    assert activity.bit_value("101", 3, 2, 0, 0) == "1"
    assert activity.bit_value("101", 3, 2, 0, 1) == "0"
    assert activity.bit_value("1", 4, 3, 0, 3) == "0"          # zero-extended
    assert activity.bit_value("x1", 4, 3, 0, 3) == "x"         # x-extended
    assert activity.bit_value("0001", 4, 0, 3, 3) == "1"       # ascending range, bit 3 on the right
    assert activity.bit_value("0001", 4, 0, 3, 0) == "0"


def test_pins_and_their_signals():
    instances, ports = activity.parse_netlist(NETLIST)
    assert ports == ["clk100", "rx_data[0]", "rx_data[1]"]
    mapped = activity.pin_sources(instances, ports, SIGNALS)
    assert mapped["rx_data[0]"] == ("rx_data", 0, False)
    assert mapped["stats.count\\[1\\]$_DFF_PN0_/Q"] == ("stats.count", 1, False)
    assert mapped["stats.flag$_DFF_P_/Q"] == ("stats.flag", 0, False)
    assert mapped["stats.flag$_DFF_P_/Q_N"] == ("stats.flag", 0, True)
    assert mapped["output3/X"] == ("stats.valid", 0, False)
    assert mapped["train_gate.gate/GCLK"] == ("train_gate.gated_clk", 0, False)
    assert mapped["clkbuf_0_gated/X"] == ("train_gate.gated_clk", 0, False)
    assert mapped["inv_1/Y"] == ("clk100", 0, True)
    assert "_12_/Y" not in mapped and "tie/HI" not in mapped
    # one-hot phase: five flops for a three-bit register, none of them taken
    assert not any(pin.startswith("search.phase") for pin in mapped)


def test_coverage_counts_flops_and_drivers():
    instances, ports = activity.parse_netlist(NETLIST)
    counts = activity.coverage(instances, activity.pin_sources(instances, ports, SIGNALS))
    # Drivers: four flop Q, one Q_N, buffer, gate, clock buffer, inverter and nand; the tie cell is left out.
    assert counts == {"flops": 4, "flops_annotated": 2, "drivers": 10, "drivers_annotated": 7}


def test_gate_without_its_waveform_fails():
    instances, ports = activity.parse_netlist(NETLIST)
    signals = {name: value for name, value in SIGNALS.items() if name != "train_gate.gated_clk"}
    with pytest.raises(ActivityError, match="gated_clk"):
        activity.pin_sources(instances, ports, signals)


def read_changes(path):
    """{pin: [(time, value)]} of a translated VCD."""
    codes, changes, time = {}, {}, None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0] == "$var":
            codes.setdefault(words[3], []).append(words[4])
        elif line.startswith("#"):
            time = int(line[1:])
        elif line and line[0] in "01xz":
            for pin in codes[line[1:]]:
                changes.setdefault(pin, []).append((time, line[0]))
    return changes, time


def test_translated_waveforms(tmp_path):
    (tmp_path / "rtl.vcd").write_text(VCD)
    counts, pins = activity.translate(tmp_path / "rtl.vcd", tmp_path / "pins.vcd", NETLIST)
    assert counts["flops_annotated"] == 2 and pins == 10
    changes, last = read_changes(tmp_path / "pins.vcd")
    assert last == 20000
    assert changes["stats.count\\[1\\]$_DFF_PN0_/Q"] == [(0, "0"), (5000, "1"), (10000, "0")]
    assert changes["stats.flag$_DFF_P_/Q_N"] == [(0, "1"), (5000, "0")]
    assert changes["inv_1/Y"] == [(0, "1"), (5000, "0"), (10000, "1"), (15000, "0"), (20000, "1")]
    assert changes["clkbuf_0_gated/X"] == [(0, "0"), (5000, "1"), (10000, "0")]
    assert changes["rx_data[1]"] == [(0, "0"), (5000, "1")]
    text = (tmp_path / "pins.vcd").read_text()
    assert text.startswith("$timescale 1ps $end\n$scope module tb $end\n$scope module dut $end\n")
    assert "stim" not in text


def test_waveforms_without_timescale_or_scope_fail(tmp_path):
    (tmp_path / "a.vcd").write_text(VCD.replace("$timescale\n  1ps\n$end\n", ""))
    with pytest.raises(ActivityError, match="timescale"):
        activity.translate(tmp_path / "a.vcd", tmp_path / "out.vcd", NETLIST)
    (tmp_path / "b.vcd").write_text(VCD.replace("module dut", "module top"))
    with pytest.raises(ActivityError, match="no variable"):
        activity.translate(tmp_path / "b.vcd", tmp_path / "out.vcd", NETLIST)


def test_empty_netlist_fails():
    with pytest.raises(ActivityError, match="no cell"):
        activity.parse_netlist("module gumtap_logic (a);\n input a;\nendmodule\n")
