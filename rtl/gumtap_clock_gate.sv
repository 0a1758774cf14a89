// Latch-based clock gate: the kit's integrated cell in synthesis, its behaviour in simulation.
module gumtap_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
  // The latch is open while clk is low, so enable may change freely after a rising edge.
  logic enable_latched;

  always @(clk or enable)
    if (!clk)
      enable_latched = enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule
