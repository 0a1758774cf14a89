// Testbench top that clocks gumtap_logic and plays the link model's captures into it.
`timescale 1ns/1ps

module tb_gumtap;

  // CLOCKS AND RESET
  reg clk400 = 1'b0;
  reg clk100 = 1'b0;
  reg rst_n = 1'bx;
  integer divider_phase = 0;       // clk400 rising edge (mod 4) that clk100 rises on
  integer reset_cycles = 40;       // clk400 cycles of reset from time 0
  integer cycle = 0;
  reg [1:0] slot = 2'd0;           // capture slot within the clk100 period
  reg wake = 1'b0;                 // high on slot 0, so its rising edge starts a batch

  // An edge on rst_n, so every asynchronous reset is taken before the first clock.
  initial #0.5 rst_n = 1'b0;

  initial begin
    if (!$value$plusargs("divider_phase=%d", divider_phase)) divider_phase = 0;
    if (!$value$plusargs("reset_cycles=%d", reset_cycles)) reset_cycles = 40;
    forever begin
      #1.25;
      clk400 = 1'b1;
      if (cycle % 4 == divider_phase) clk100 = 1'b1;
      else if (cycle % 4 == (divider_phase + 2) % 4) clk100 = 1'b0;
      #1.25;
      clk400 = 1'b0;
      slot = (cycle - divider_phase + 4) % 4;
      wake = (slot == 0);
      if (cycle == reset_cycles) rst_n = 1'b1;
      cycle = cycle + 1;
    end
  end

  // CAPTURE STREAM
  // Each byte of stim is {rx_err, rx_data} for one slot, written once per clk100 period.
  reg [31:0] stim = 32'd0;
  wire [3:0] rx_data = stim[8 * slot +: 4];
  wire [3:0] rx_err = stim[8 * slot + 4 +: 4];

  // REGISTER PORT
  reg [4:0] reg_addr = 5'd0;
  reg [15:0] reg_wdata = 16'd0;
  reg reg_we = 1'b0;
  wire [15:0] reg_rdata;

  // DUT
  wire [2:0] ctle_code;
  wire [5:0] h2_code, hs_code;
  wire [2:0] hs_pos;
  wire [8:0] thr_e_a, thr_e_b, thr_e_x, thr_o_a, thr_o_b, thr_o_x;
  wire cal_en;
  wire [1:0] cal_force;
  wire [15:0] word;
  wire word_valid;
  wire [15:0] prbs_errors;
  wire [15:0] status;

  gumtap_logic dut (
    .clk400(clk400), .clk100(clk100), .rst_n(rst_n),
    .rx_data(rx_data), .rx_err(rx_err),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .ctle_code(ctle_code), .h2_code(h2_code), .hs_code(hs_code), .hs_pos(hs_pos),
    .thr_e_a(thr_e_a), .thr_e_b(thr_e_b), .thr_e_x(thr_e_x),
    .thr_o_a(thr_o_a), .thr_o_b(thr_o_b), .thr_o_x(thr_o_x),
    .cal_en(cal_en), .cal_force(cal_force),
    .word(word), .word_valid(word_valid), .prbs_errors(prbs_errors), .status(status)
  );

  // WAVEFORMS
  // +vcd=FILE dumps the logic from the first rise of dump_start to the end of the run.
  reg dump_start = 1'b0;
  reg [8*1024-1:0] vcd_file;

  initial
    if ($value$plusargs("vcd=%s", vcd_file)) begin
      @(posedge dump_start);
      $dumpfile(vcd_file);
      $dumpvars(0, dut);
    end

  // PROBES
  // One wide read per batch costs far less than one read per port.
  wire [74:0] codes = {cal_force, cal_en, thr_o_x, thr_o_b, thr_o_a, thr_e_x, thr_e_b, thr_e_a,
                       hs_pos, hs_code, h2_code, ctle_code};
  wire [31:0] watch = {prbs_errors, status};

  // The batch reads the codes once per clk100 period, which holds only while they change
  // on clk100 rising edges alone. Every other change is counted and fails the run.
  realtime last_rise = -1.0;
  integer stray_changes = 0;
  realtime first_stray = -1.0;
  always @(posedge clk100) last_rise = $realtime;
  always @(codes)
    if (rst_n && cycle > reset_cycles + 8 && $realtime != last_rise) begin
      if (stray_changes == 0) first_stray = $realtime;
      stray_changes = stray_changes + 1;
    end

endmodule
