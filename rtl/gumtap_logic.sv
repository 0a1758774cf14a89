// Training, checking and register logic of the gumtap receiver lane.
module gumtap_logic (
  input  logic        clk400,
  input  logic        clk100,
  input  logic        rst_n,
  input  logic [3:0]  rx_data,
  input  logic [3:0]  rx_err,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic [2:0]  ctle_code,
  output logic [5:0]  h2_code,
  output logic [5:0]  hs_code,
  output logic [2:0]  hs_pos,
  output logic [8:0]  thr_e_a,
  output logic [8:0]  thr_e_b,
  output logic [8:0]  thr_e_x,
  output logic [8:0]  thr_o_a,
  output logic [8:0]  thr_o_b,
  output logic [8:0]  thr_o_x,
  output logic        cal_en,
  output logic [1:0]  cal_force,
  output logic [15:0] word,
  output logic        word_valid,
  output logic [15:0] prbs_errors,
  output logic [15:0] status
);

  localparam logic [2:0] CTLE_DEFAULT = 3'd4;

  // RESETS
  logic rst400_n, rst100_n;

  gumtap_reset_sync sync400 (.clk(clk400), .rst_n, .rst_sync_n(rst400_n));
  gumtap_reset_sync sync100 (.clk(clk100), .rst_n, .rst_sync_n(rst100_n));

  // CLOCK GATES
  // Calibration, the search, the statistics and LMS stop in LOCKED and FAIL, unless keep_adapt
  // keeps the statistics and LMS running in LOCKED. The gates open on the state itself, so a
  // restart clocks RESET's clear into every engine. They close one cycle late, so an engine
  // that a time-out left busy takes its abort into FAIL exactly as it would ungated.
  localparam logic [2:0] LOCKED = 3'd6;
  localparam logic [2:0] FAIL   = 3'd7;
  localparam int         SETTLE_CYCLES = 4;    // depth of the threshold pipeline

  logic [2:0] state;
  logic       keep_adapt;
  logic       training, training_held, train_enable, adapt_enable;
  logic       train_clk, adapt_clk;

  assign training = (state != LOCKED) && (state != FAIL);

  always_ff @(posedge clk100 or negedge rst100_n) begin
    if (!rst100_n)
      training_held <= 1'b1;
    else
      training_held <= training;
  end

  assign train_enable = training || training_held;
  assign adapt_enable = train_enable || (state == LOCKED && keep_adapt);

  gumtap_clock_gate train_gate (.clk(clk100), .enable(train_enable), .gated_clk(train_clk));
  gumtap_clock_gate adapt_gate (.clk(clk100), .enable(adapt_enable), .gated_clk(adapt_clk));

  // The registers take a clock edge only for a write.
  logic reg_clk;

  gumtap_clock_gate reg_gate (.clk(clk100), .enable(reg_we), .gated_clk(reg_clk));

  // The sequencer, the thresholds and the output flops only move while the engines run or after
  // a write (a restart, or H1_SCALE in LOCKED). Their gate stays open for SETTLE_CYCLES after
  // either, so the threshold pipeline carries the last change through to the lane.
  logic [SETTLE_CYCLES-1:0] settle;
  logic                     control_enable, control_clk;

  always_ff @(posedge clk100 or negedge rst100_n) begin
    if (!rst100_n)
      settle <= '0;
    else
      settle <= {settle[SETTLE_CYCLES-2:0], adapt_enable || reg_we};
  end

  assign control_enable = adapt_enable || reg_we || (settle != '0);

  gumtap_clock_gate control_gate (.clk(clk100), .enable(control_enable), .gated_clk(control_clk));

  // GEARBOX
  logic [15:0] stats_data, stats_err;

  gumtap_gearbox gearbox (
    .clk400, .rst400_n, .rx_data, .rx_err, .clk100, .rst100_n, .stats_clk(adapt_clk),
    .word_data(word), .word_valid, .stats_data, .stats_err);

  // WORD STATISTICS
  logic              stats_valid;
  logic [3:0]        data_ones_even, data_ones_odd, err_ones_even, err_ones_odd;
  logic [3:0]        usable_even, usable_odd, above_even, above_odd;
  logic [4:0]        usable_total;
  logic signed [5:0] h2_sum, hs_sum;
  logic [7:0][5:0]   corr_sum;
  logic [7:0][7:0]   equal_even, opposite_even, equal_odd, opposite_odd;

  gumtap_word_stats stats (
    .clk(adapt_clk), .rst_n(rst100_n), .word_valid, .word_data(stats_data), .word_err(stats_err), .hs_pos,
    .valid(stats_valid), .data_ones_even, .data_ones_odd, .err_ones_even, .err_ones_odd,
    .usable_even, .usable_odd, .above_even, .above_odd, .usable_total,
    .h2_sum, .hs_sum, .corr_sum, .equal_even, .opposite_even, .equal_odd, .opposite_odd);

  // REGISTERS
  logic              restart, prbs_clear, run;
  logic [2:0]        ctle;
  logic [15:0]       timeout_reset, timeout_load, timeout_cal, timeout_adapt, timeout_search, timeout_track;
  logic [11:0]       search_margin, search_floor;
  logic              search_positive;
  logic [5:0]        h1_scale;
  logic [9:0]        level_step, h2_step, hs_step;
  logic [15:0]       adapt_samples, track_samples;
  logic [3:0]        cause;
  logic              prbs_locked;
  logic signed [8:0] level_even, level_odd;
  logic signed [8:0] trim_e_a, trim_e_b, trim_e_x, trim_o_a, trim_o_b, trim_o_x;
  logic [13:0]       best_score, second_score;
  logic [2:0]        search_winner;
  logic              search_aliased, sliding_off;

  gumtap_regs #(.CTLE_DEFAULT(CTLE_DEFAULT)) regs (
    .clk(reg_clk), .rst_n(rst100_n), .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .state, .cause, .prbs_locked, .prbs_errors, .h2_code, .hs_code, .hs_pos,
    .level_even, .level_odd, .trim_e_a, .trim_e_b, .trim_e_x, .trim_o_a, .trim_o_b, .trim_o_x,
    .best_score, .second_score, .search_winner, .search_aliased, .sliding_off,
    .restart, .prbs_clear, .run, .keep_adapt, .ctle,
    .timeout_reset, .timeout_load, .timeout_cal, .timeout_adapt, .timeout_search, .timeout_track,
    .search_margin, .search_floor, .search_positive, .h1_scale, .level_step, .h2_step, .hs_step, .adapt_samples, .track_samples, .status);

  // SEQUENCER
  logic clear_codes, load_ctle, cal_start, coarse_start, search_start;
  logic adapt_main, adapt_sliding, use_h1, cal_active, adapt_active, search_active;
  logic cal_done, cal_rail, coarse_done, search_done, search_ambiguous;
  logic level_rail, h2_rail, hs_rail;

  gumtap_sequencer sequencer (
    .clk(control_clk), .rst_n(rst100_n), .restart, .run, .keep_adapt,
    .timeout_reset, .timeout_load, .timeout_cal, .timeout_adapt, .timeout_search, .timeout_track,
    .adapt_samples, .track_samples, .stats_valid, .usable_total,
    .cal_done, .cal_rail, .coarse_done, .search_done, .search_ambiguous, .sliding_off,
    .level_rail, .h2_rail, .hs_rail,
    .state, .cause, .clear_codes, .load_ctle, .cal_start, .coarse_start, .search_start,
    .adapt_main, .adapt_sliding, .use_h1, .cal_active, .adapt_active, .search_active);

  // OFFSET CALIBRATION
  logic [1:0] force_next;

  gumtap_offset_cal offset_cal (
    .clk(train_clk), .rst_n(rst100_n), .clear(clear_codes), .start(cal_start), .abort(!cal_active),
    .stats_valid, .data_ones_even, .data_ones_odd, .err_ones_even, .err_ones_odd,
    .cal_force(force_next), .busy(), .done(cal_done), .rail(cal_rail),
    .trim_e_a, .trim_e_b, .trim_e_x, .trim_o_a, .trim_o_b, .trim_o_x);

  // ADAPTATION AND SEARCH
  logic signed [5:0] h2, hs;
  logic [2:0]        position;

  gumtap_adapt adapt (
    .clk(adapt_clk), .rst_n(rst100_n), .clear(clear_codes), .coarse_start, .abort(!adapt_active),
    .adapt_main, .adapt_sliding, .stats_valid, .usable_even, .usable_odd, .above_even, .above_odd,
    .h2_sum, .hs_sum, .level_threshold(level_step), .h2_threshold(h2_step), .hs_threshold(hs_step),
    .coarse_busy(), .coarse_done, .level_even, .level_odd, .h2, .hs,
    .level_rail, .h2_rail, .hs_rail);

  gumtap_sliding_search search (
    .clk(train_clk), .rst_n(rst100_n), .clear(clear_codes), .start(search_start), .abort(!search_active),
    .stats_valid, .usable_total, .corr_sum, .equal_even, .opposite_even, .equal_odd, .opposite_odd,
    .margin(search_margin), .score_floor(search_floor), .positive(search_positive), .busy(), .done(search_done), .ambiguous(search_ambiguous), .aliased(search_aliased),
    .sliding_off, .position, .winner(search_winner),
    .best_score, .second_score);

  // PRBS7 CHECKER
  gumtap_prbs7_checker prbs_checker (
    .clk(clk100), .rst_n(rst100_n), .clear_count(prbs_clear || restart), .word_valid, .word,
    .locked(prbs_locked), .errors(prbs_errors));

  // OUTPUTS TO THE LANE
  // Every code leaves through a flop so the lane never sees a glitch.
  function automatic logic [5:0] sign_magnitude(input logic signed [5:0] value);
    return value[5] ? {1'b1, 5'(-value)} : {1'b0, value[4:0]};
  endfunction

  gumtap_thresholds thresholds (
    .clk(control_clk), .rst_n(rst100_n), .use_h1, .h1_scale, .level_even, .level_odd,
    .trim_e_a, .trim_e_b, .trim_e_x, .trim_o_a, .trim_o_b, .trim_o_x,
    .thr_e_a, .thr_e_b, .thr_e_x, .thr_o_a, .thr_o_b, .thr_o_x);

  logic hold_taps;
  assign hold_taps = (state == 3'd0) || (state == 3'd1) || (state == 3'd2);

  always_ff @(posedge control_clk or negedge rst100_n) begin
    if (!rst100_n) begin
      ctle_code <= CTLE_DEFAULT;
      h2_code   <= '0;
      hs_code   <= '0;
      hs_pos    <= '0;
      cal_en    <= 1'b0;
      cal_force <= '0;
    end else begin
      if (load_ctle)
        ctle_code <= ctle;
      h2_code   <= hold_taps ? 6'd0 : sign_magnitude(h2);
      hs_code   <= hold_taps ? 6'd0 : sign_magnitude(hs);
      hs_pos    <= position;
      cal_en    <= cal_active;
      cal_force <= force_next;
    end
  end

endmodule
