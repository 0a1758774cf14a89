// Data levels, h2 and sliding tap: coarse level search, then sign-sign LMS.
module gumtap_adapt (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              clear,              // every code to zero, idle
  input  logic              coarse_start,
  input  logic              abort,
  input  logic              adapt_main,         // LMS on both levels and h2
  input  logic              adapt_sliding,      // LMS on the sliding tap
  input  logic              stats_valid,
  input  logic [3:0]        usable_even,
  input  logic [3:0]        usable_odd,
  input  logic [3:0]        above_even,
  input  logic [3:0]        above_odd,
  input  logic signed [5:0] h2_sum,
  input  logic signed [5:0] hs_sum,
  input  logic [9:0]        level_threshold,
  input  logic [9:0]        h2_threshold,
  input  logic [9:0]        hs_threshold,
  output logic              coarse_busy,
  output logic              coarse_done,        // one cycle, levels loaded
  output logic signed [8:0] level_even,
  output logic signed [8:0] level_odd,
  output logic signed [5:0] h2,                 // -31 to 31
  output logic signed [5:0] hs,
  output logic              level_rail,
  output logic              h2_rail,
  output logic              hs_rail
);

  localparam int SETTLE_WORDS  = 8;
  localparam int COARSE_COUNT  = 64;   // usable samples per half and step

  // COARSE LEVEL SEARCH
  // Both levels are bisected together on the majority of the error signs of
  // at least 64 usable samples per half. Starting LMS at zero would take one
  // accumulator period per code over 150 to 260 codes.
  typedef enum logic [1:0] {IDLE, SEARCH, LOAD} coarse_t;

  coarse_t           coarse;
  logic [3:0]        settle;
  logic [7:0]        count_even, count_odd, ones_even, ones_odd;
  logic [7:0]        next_count_even, next_count_odd, next_ones_even, next_ones_odd;
  logic [3:0]        steps_left;
  logic              decide;
  logic signed [8:0] sar_even, sar_odd;
  logic              sar_step;

  assign next_count_even = count_even + 8'(usable_even);
  assign next_count_odd  = count_odd + 8'(usable_odd);
  assign next_ones_even  = ones_even + 8'(above_even);
  assign next_ones_odd   = ones_odd + 8'(above_odd);

  assign coarse_busy = (coarse != IDLE);
  assign coarse_done = (coarse == LOAD);
  assign decide      = (coarse == SEARCH) && stats_valid && (settle == 0)
                       && (next_count_even >= 8'(COARSE_COUNT)) && (next_count_odd >= 8'(COARSE_COUNT));
  assign sar_step    = decide && !clear && !abort;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      coarse     <= IDLE;
      settle     <= '0;
      count_even <= '0;
      count_odd  <= '0;
      ones_even  <= '0;
      ones_odd   <= '0;
      steps_left <= '0;
    end else if (clear || abort) begin
      coarse <= IDLE;
    end else if (coarse_start) begin
      coarse     <= SEARCH;
      settle     <= 4'(SETTLE_WORDS);
      count_even <= '0;
      count_odd  <= '0;
      ones_even  <= '0;
      ones_odd   <= '0;
      steps_left <= 4'd8;
    end else if (coarse == LOAD) begin
      coarse <= IDLE;
    end else if (coarse == SEARCH && stats_valid) begin
      if (settle != 0) begin
        settle <= settle - 4'd1;
      end else if (!decide) begin
        count_even <= next_count_even;
        count_odd  <= next_count_odd;
        ones_even  <= next_ones_even;
        ones_odd   <= next_ones_odd;
      end else begin
        count_even <= '0;
        count_odd  <= '0;
        ones_even  <= '0;
        ones_odd   <= '0;
        settle     <= 4'(SETTLE_WORDS);
        if (steps_left != 0)
          steps_left <= steps_left - 4'd1;
        else
          coarse <= LOAD;
      end
    end
  end

  // Counts stay below 8 bits: at most 63 + 8 samples before a decision.
  gumtap_sar sar_level_even (.clk, .rst_n, .clear(clear || abort), .start(coarse_start && !clear && !abort),
                             .step(sar_step), .raise({next_ones_even, 1'b0} > {1'b0, next_count_even}),
                             .code(sar_even), .busy(), .at_rail());
  gumtap_sar sar_level_odd  (.clk, .rst_n, .clear(clear || abort), .start(coarse_start && !clear && !abort),
                             .step(sar_step), .raise({next_ones_odd, 1'b0} > {1'b0, next_count_odd}),
                             .code(sar_odd), .busy(), .at_rail());

  // LMS TAPS
  // During the coarse search the level taps follow the trial codes, and they
  // keep the last one when it ends.
  logic signed [5:0] sum_even, sum_odd;
  logic              level_even_rail, level_odd_rail;

  assign sum_even = $signed({1'b0, above_even, 1'b0}) - $signed({2'b00, usable_even});
  assign sum_odd  = $signed({1'b0, above_odd, 1'b0}) - $signed({2'b00, usable_odd});

  gumtap_lms_tap #(.CODE_WIDTH(9), .CODE_MIN(-256), .CODE_MAX(255)) tap_level_even (
    .clk, .rst_n, .clear, .load(coarse != IDLE), .load_code(sar_even),
    .enable(adapt_main && stats_valid), .sum(sum_even), .threshold(level_threshold),
    .code(level_even), .at_rail(level_even_rail));

  gumtap_lms_tap #(.CODE_WIDTH(9), .CODE_MIN(-256), .CODE_MAX(255)) tap_level_odd (
    .clk, .rst_n, .clear, .load(coarse != IDLE), .load_code(sar_odd),
    .enable(adapt_main && stats_valid), .sum(sum_odd), .threshold(level_threshold),
    .code(level_odd), .at_rail(level_odd_rail));

  gumtap_lms_tap #(.CODE_WIDTH(6), .CODE_MIN(-31), .CODE_MAX(31)) tap_h2 (
    .clk, .rst_n, .clear, .load(1'b0), .load_code('0),
    .enable(adapt_main && stats_valid), .sum(h2_sum), .threshold(h2_threshold),
    .code(h2), .at_rail(h2_rail));

  gumtap_lms_tap #(.CODE_WIDTH(6), .CODE_MIN(-31), .CODE_MAX(31)) tap_hs (
    .clk, .rst_n, .clear, .load(1'b0), .load_code('0),
    .enable(adapt_sliding && stats_valid), .sum(hs_sum), .threshold(hs_threshold),
    .code(hs), .at_rail(hs_rail));

  assign level_rail = level_even_rail || level_odd_rail;

endmodule
