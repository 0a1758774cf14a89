#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).absolute().parents[1]))

from dv.sim import SimulationError, rtl_files  # noqa: E402

OUTPUTS = (
    ("reg_rdata", 16), ("ctle_code", 3), ("h2_code", 6), ("hs_code", 6), ("hs_pos", 3),
    ("thr_e_a", 9), ("thr_e_b", 9), ("thr_e_x", 9), ("thr_o_a", 9), ("thr_o_b", 9), ("thr_o_x", 9),
    ("cal_en", 1), ("cal_force", 2), ("word", 16), ("word_valid", 1), ("prbs_errors", 16), ("status", 16),
)
INPUTS = (("rx_data", 4), ("rx_err", 4), ("reg_addr", 5), ("reg_wdata", 16), ("reg_we", 1))
RESET_CYCLES = 20     # clk100 cycles with rst_n low and unknown inputs
QUIET_CYCLES = 400    # clk100 cycles watched after the release


def width(ports):
    return sum(bits for _, bits in ports)


def testbench(reset_cycles=RESET_CYCLES, quiet_cycles=QUIET_CYCLES):
    """Testbench text; the watched vector has the first output in its most significant bits."""
    declarations = "\n".join(f"  reg [{bits - 1}:0] {name};" for name, bits in INPUTS)
    declarations += "\n" + "\n".join(f"  wire [{bits - 1}:0] {name};" for name, bits in OUTPUTS)
    connections = ",\n    ".join(f".{name}({name})" for name, _ in INPUTS + OUTPUTS)
    unknown = "\n".join(f"    {name} = 'x;" for name, _ in INPUTS)
    quiet = "\n".join(f"    {name} = '0;" for name, _ in INPUTS)
    watched = ", ".join(name for name, _ in OUTPUTS)
    total = width(OUTPUTS)
    return f"""`timescale 1ns/1ps
module tb_reset;
  reg clk400 = 1'b0;
  reg clk100 = 1'b0;
  reg rst_n = 1'bx;
  reg watching = 1'b0;
  integer cycle = 0;
  integer samples = 0;
{declarations}
  wire [{total - 1}:0] outputs = {{{watched}}};
  reg [{total - 1}:0] unknown_mask = '0;

  gumtap_logic dut (
    .clk400(clk400), .clk100(clk100), .rst_n(rst_n),
    {connections}
  );

  initial forever begin
    #1.25 clk400 = 1'b1;
    if (cycle % 4 == 0) clk100 = 1'b1;
    else if (cycle % 4 == 2) clk100 = 1'b0;
    #1.25 clk400 = 1'b0;
    cycle = cycle + 1;
  end

  always @(clk400) if (watching) begin
    #0.5;
    for (integer i = 0; i < {total}; i = i + 1)
      if ($isunknown(outputs[i])) unknown_mask[i] = 1'b1;
    samples = samples + 1;
  end

  initial begin
{unknown}
    #0.5 rst_n = 1'b0;
    repeat ({reset_cycles}) @(negedge clk100);
    @(negedge clk400);
{quiet}
    rst_n = 1'b1;
    watching = 1'b1;
    repeat ({quiet_cycles}) @(negedge clk100);
    watching = 1'b0;
    #1;
    $display("unknown_mask %h", unknown_mask);
    $display("samples %0d", samples);
    $finish;
  end
endmodule
"""


def parse_log(text, outputs=OUTPUTS):
    """Names of the output bits that were ever unknown, from the testbench's log."""
    total = width(outputs)
    masks = re.findall(r"^unknown_mask ([0-9a-fA-FxXzZ]+)\s*$", text, re.M)
    counts = re.findall(r"^samples (\d+)\s*$", text, re.M)
    if len(masks) != 1 or len(counts) != 1:
        raise ValueError("reset test log has no single unknown_mask and samples line")
    digits = masks[0]
    if len(digits) != (total + 3) // 4 or not re.fullmatch(r"[0-9a-fA-F]+", digits):
        raise ValueError(f"garbled unknown_mask {digits!r} for {total} bits")
    if int(counts[0]) == 0:
        raise ValueError("reset test took no samples")
    mask = int(digits, 16)
    if mask >> total:
        raise ValueError(f"unknown_mask {digits} has bits beyond {total}")
    names = []
    position = total
    for name, bits in outputs:
        position -= bits
        for bit in range(bits):
            if mask >> (position + bit) & 1:
                names.append(f"{name}[{bit}]" if bits > 1 else name)
    return names


class ResetTestError(RuntimeError):
    pass


def simulate(sources, work):
    """Compiles and runs the reset test in work; returns the names of the unknown bits."""
    bench = work / "tb_reset.sv"
    bench.write_text(testbench())
    image = work / "tb_reset.vvp"
    command = ["iverilog", "-g2012", "-s", "tb_reset", "-o", str(image), str(bench)] + [str(s) for s in sources]
    try:
        built = subprocess.run(command, capture_output=True, text=True)
        (work / "compile.log").write_text(built.stdout + built.stderr)
        if built.returncode:
            raise ResetTestError(f"Icarus compile failed:\n{built.stdout}{built.stderr}")
        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    except OSError as error:
        raise ResetTestError(f"can't run Icarus: {error}") from error
    (work / "sim.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        raise ResetTestError(f"simulation failed:\n{ran.stdout[-2000:]}{ran.stderr[-2000:]}")
    try:
        return parse_log(ran.stdout)
    except ValueError as error:
        raise ResetTestError(str(error)) from error


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/dv/reset")).absolute()
    work.mkdir(parents=True, exist_ok=True)
    try:
        names = simulate(rtl_files(), work)
    except (SimulationError, ResetTestError) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    for name in names:
        print(f"unknown after reset: {name}")
    print(f"unknown_outputs = {len(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
