// Slicer offset calibration: binary search of each trim on the majority of 64 forced decisions.
module gumtap_offset_cal (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              clear,            // trims to zero, idle
  input  logic              start,
  input  logic              abort,
  input  logic              stats_valid,
  input  logic [3:0]        data_ones_even,
  input  logic [3:0]        data_ones_odd,
  input  logic [3:0]        err_ones_even,
  input  logic [3:0]        err_ones_odd,
  output logic [1:0]        cal_force,
  output logic              busy,
  output logic              done,             // one cycle, trims final
  output logic              rail,             // with done: a trim ended at -256 or 255
  output logic signed [8:0] trim_e_a,
  output logic signed [8:0] trim_e_b,
  output logic signed [8:0] trim_e_x,
  output logic signed [8:0] trim_o_a,
  output logic signed [8:0] trim_o_b,
  output logic signed [8:0] trim_o_x
);

  // Words thrown away after each trial code, before decisions are counted.
  // They cover the output flops, the thdac's settling (about 20 ns), the
  // slicers, the history and capture flops, the gearbox and the two stages
  // of the word statistics.
  localparam int SETTLE_WORDS = 8;
  localparam int COUNT_WORDS  = 8;   // 8 words of 8 decisions per slicer

  typedef enum logic [1:0] {IDLE, PHASE_A, PHASE_B, FINISH} phase_t;

  phase_t     phase;
  logic [3:0] settle;
  logic [2:0] words;
  logic [3:0] steps_left;
  logic [6:0] ones_data_even, ones_data_odd, ones_err_even, ones_err_odd;
  logic [6:0] sum_data_even, sum_data_odd, sum_err_even, sum_err_odd;
  logic       decide;
  logic       rail_e_a, rail_e_b, rail_e_x, rail_o_a, rail_o_b, rail_o_x;

  assign busy      = (phase != IDLE);
  assign done      = (phase == FINISH);
  assign rail      = rail_e_a || rail_e_b || rail_e_x || rail_o_a || rail_o_b || rail_o_x;
  assign cal_force = (phase == PHASE_A) ? 2'b01 : (phase == PHASE_B) ? 2'b10 : 2'b00;

  // MAJORITY COUNTERS
  assign sum_data_even = ones_data_even + 7'(data_ones_even);
  assign sum_data_odd  = ones_data_odd + 7'(data_ones_odd);
  assign sum_err_even  = ones_err_even + 7'(err_ones_even);
  assign sum_err_odd   = ones_err_odd + 7'(err_ones_odd);

  assign decide = ((phase == PHASE_A) || (phase == PHASE_B)) && stats_valid
                  && (settle == 0) && (words == 3'(COUNT_WORDS - 1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase          <= IDLE;
      settle         <= '0;
      words          <= '0;
      steps_left     <= '0;
      ones_data_even <= '0;
      ones_data_odd  <= '0;
      ones_err_even  <= '0;
      ones_err_odd   <= '0;
    end else if (clear || abort) begin
      phase <= IDLE;
    end else if (start) begin
      phase          <= PHASE_A;
      settle         <= 4'(SETTLE_WORDS);
      words          <= '0;
      steps_left     <= 4'd8;
      ones_data_even <= '0;
      ones_data_odd  <= '0;
      ones_err_even  <= '0;
      ones_err_odd   <= '0;
    end else if (phase == FINISH) begin
      phase <= IDLE;
    end else if (busy && stats_valid) begin
      if (settle != 0) begin
        settle <= settle - 4'd1;
      end else if (!decide) begin
        words          <= words + 3'd1;
        ones_data_even <= sum_data_even;
        ones_data_odd  <= sum_data_odd;
        ones_err_even  <= sum_err_even;
        ones_err_odd   <= sum_err_odd;
      end else begin
        words          <= '0;
        settle         <= 4'(SETTLE_WORDS);
        ones_data_even <= '0;
        ones_data_odd  <= '0;
        ones_err_even  <= '0;
        ones_err_odd   <= '0;
        if (steps_left != 0) begin
          steps_left <= steps_left - 4'd1;
        end else if (phase == PHASE_A) begin
          phase      <= PHASE_B;
          steps_left <= 4'd8;
        end else begin
          phase <= FINISH;
        end
      end
    end
  end

  // SEARCHES
  // Phase A takes the A data slicers of both halves from rx_data and both
  // error slicers from rx_err. Phase B takes the B data slicers. A majority
  // of ones means the nulled input sits above the threshold, so the code rises.
  logic start_a, start_b, step_a, step_b;

  assign start_a = start && !clear && !abort;
  assign start_b = decide && (phase == PHASE_A) && (steps_left == 0) && !clear && !abort;
  assign step_a  = decide && (phase == PHASE_A) && !clear && !abort;
  assign step_b  = decide && (phase == PHASE_B) && !clear && !abort;

  gumtap_sar sar_e_a (.clk, .rst_n, .clear, .start(start_a), .step(step_a),
                      .raise(sum_data_even > 7'd32), .code(trim_e_a), .busy(), .at_rail(rail_e_a));
  gumtap_sar sar_o_a (.clk, .rst_n, .clear, .start(start_a), .step(step_a),
                      .raise(sum_data_odd > 7'd32), .code(trim_o_a), .busy(), .at_rail(rail_o_a));
  gumtap_sar sar_e_x (.clk, .rst_n, .clear, .start(start_a), .step(step_a),
                      .raise(sum_err_even > 7'd32), .code(trim_e_x), .busy(), .at_rail(rail_e_x));
  gumtap_sar sar_o_x (.clk, .rst_n, .clear, .start(start_a), .step(step_a),
                      .raise(sum_err_odd > 7'd32), .code(trim_o_x), .busy(), .at_rail(rail_o_x));
  gumtap_sar sar_e_b (.clk, .rst_n, .clear, .start(start_b), .step(step_b),
                      .raise(sum_data_even > 7'd32), .code(trim_e_b), .busy(), .at_rail(rail_e_b));
  gumtap_sar sar_o_b (.clk, .rst_n, .clear, .start(start_b), .step(step_b),
                      .raise(sum_data_odd > 7'd32), .code(trim_o_b), .busy(), .at_rail(rail_o_b));

endmodule
