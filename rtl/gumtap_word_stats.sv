// Per-word counts and sign sums that calibration, LMS and the search draw on.
module gumtap_word_stats (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              word_valid,
  input  logic [15:0]       word_data,
  input  logic [15:0]       word_err,
  input  logic [2:0]        hs_pos,
  output logic              valid,
  output logic [3:0]        data_ones_even,   // all eight even decisions
  output logic [3:0]        data_ones_odd,
  output logic [3:0]        err_ones_even,    // all eight even error signs
  output logic [3:0]        err_ones_odd,
  output logic [3:0]        usable_even,      // error samples on the half's level pattern
  output logic [3:0]        usable_odd,
  output logic [3:0]        above_even,       // usable samples with the error sign 1
  output logic [3:0]        above_odd,
  output logic [4:0]        usable_total,
  output logic signed [5:0] h2_sum,           // sum of s(e) s(d[n-2])
  output logic signed [5:0] hs_sum,           // sum of s(e) s(d[n-hs_pos-3])
  output logic [7:0][5:0]   corr_sum,         // entry k: sum of s(e) s(d[n-k-2])
  output logic [7:0][7:0]   equal_even,       // [j][k], j < k: d[n-j-2] = d[n-k-2] on a usable even sample
  output logic [7:0][7:0]   opposite_even,
  output logic [7:0][7:0]   equal_odd,
  output logic [7:0][7:0]   opposite_odd
);

  // HISTORY
  // Bit 16+i of history is bit i of the current word, so d[n-k] of that bit
  // is history[16+i-k]. The previous word covers lags up to 16.
  logic [15:0] previous_data;
  logic [31:0] history;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      previous_data <= '0;
    else if (word_valid)
      previous_data <= word_data;
  end

  assign history = {word_data, previous_data};

  // USABLE SAMPLES
  // Even half: a 1 after a 1 (level h0+h1). Odd half: a 1 after a 0 (h0-h1).
  localparam logic [15:0] EVEN_BITS = 16'h5555;

  logic [15:0] usable_bits;

  for (genvar i = 0; i < 16; i++) begin : g_usable
    assign usable_bits[i] = history[16+i] && (history[15+i] == ((i % 2) == 0));
  end

  // COMBINATIONAL COUNTS
  // Every count is a balanced tree of small adders. A running sum over the
  // sixteen bits would be a chain of sixteen adders, far too slow at 100 MHz.
  function automatic logic [4:0] count_ones(input logic [15:0] bits);
    logic [1:0] pairs [8];
    logic [2:0] quads [4];
    logic [3:0] octets [2];
    for (int i = 0; i < 8; i++)
      pairs[i] = {1'b0, bits[2*i]} + {1'b0, bits[2*i+1]};
    for (int i = 0; i < 4; i++)
      quads[i] = {1'b0, pairs[2*i]} + {1'b0, pairs[2*i+1]};
    for (int i = 0; i < 2; i++)
      octets[i] = {1'b0, quads[2*i]} + {1'b0, quads[2*i+1]};
    return {1'b0, octets[0]} + {1'b0, octets[1]};
  endfunction

  // s(e) s(d) is +1 where the two bits agree, so a sign sum over the usable
  // samples is twice the agreements less the usable count.
  function automatic logic signed [5:0] sign_sum(input logic [4:0] agreements, input logic [4:0] usable);
    return $signed({agreements, 1'b0}) - $signed({1'b0, usable});
  endfunction

  logic [4:0]      usable_count;
  logic [7:0][4:0] agreements;            // usable samples where e = d[n-k-2]
  logic [7:0][7:0] next_equal_even, next_opposite_even, next_equal_odd, next_opposite_odd;

  assign usable_count = count_ones(usable_bits);

  for (genvar k = 0; k < 8; k++) begin : g_lag
    logic [15:0] agree;
    for (genvar i = 0; i < 16; i++) begin : g_bit
      assign agree[i] = (word_err[i] == history[14+i-k]);
    end
    assign agreements[k] = count_ones(usable_bits & agree);
  end

  // RELATIONS BETWEEN LAGS
  // For every pair of lags, whether the two decisions agreed, or differed, on
  // at least one usable sample of each half in this word.
  for (genvar j = 0; j < 8; j++) begin : g_first
    for (genvar k = 0; k < 8; k++) begin : g_second
      if (j < k) begin : g_pair
        logic [15:0] agree;
        for (genvar i = 0; i < 16; i++) begin : g_bit
          assign agree[i] = (history[14+i-j] == history[14+i-k]);
        end
        assign next_equal_even[j][k]    = |(usable_bits & EVEN_BITS & agree);
        assign next_opposite_even[j][k] = |(usable_bits & EVEN_BITS & ~agree);
        assign next_equal_odd[j][k]     = |(usable_bits & ~EVEN_BITS & agree);
        assign next_opposite_odd[j][k]  = |(usable_bits & ~EVEN_BITS & ~agree);
      end else begin : g_none
        assign next_equal_even[j][k]    = 1'b0;
        assign next_opposite_even[j][k] = 1'b0;
        assign next_equal_odd[j][k]     = 1'b0;
        assign next_opposite_odd[j][k]  = 1'b0;
      end
    end
  end

  // FIRST STAGE: COUNTS
  // The sign sums take a second stage, because the popcount trees and the
  // subtraction together do not fit in one clk100 cycle at the slow corner.
  logic            counted;
  logic [3:0]      data_ones_even_q, data_ones_odd_q, err_ones_even_q, err_ones_odd_q;
  logic [3:0]      usable_even_q, usable_odd_q, above_even_q, above_odd_q;
  logic [4:0]      usable_count_q;
  logic [7:0][4:0] agreements_q;
  logic [7:0][7:0] equal_even_q, opposite_even_q, equal_odd_q, opposite_odd_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      counted          <= 1'b0;
      data_ones_even_q <= '0;
      data_ones_odd_q  <= '0;
      err_ones_even_q  <= '0;
      err_ones_odd_q   <= '0;
      usable_even_q    <= '0;
      usable_odd_q     <= '0;
      above_even_q     <= '0;
      above_odd_q      <= '0;
      usable_count_q   <= '0;
      agreements_q     <= '0;
      equal_even_q     <= '0;
      opposite_even_q  <= '0;
      equal_odd_q      <= '0;
      opposite_odd_q   <= '0;
    end else begin
      counted <= word_valid;
      if (word_valid) begin
        data_ones_even_q <= 4'(count_ones(word_data & EVEN_BITS));
        data_ones_odd_q  <= 4'(count_ones(word_data & ~EVEN_BITS));
        err_ones_even_q  <= 4'(count_ones(word_err & EVEN_BITS));
        err_ones_odd_q   <= 4'(count_ones(word_err & ~EVEN_BITS));
        usable_even_q    <= 4'(count_ones(usable_bits & EVEN_BITS));
        usable_odd_q     <= 4'(count_ones(usable_bits & ~EVEN_BITS));
        above_even_q     <= 4'(count_ones(usable_bits & word_err & EVEN_BITS));
        above_odd_q      <= 4'(count_ones(usable_bits & word_err & ~EVEN_BITS));
        usable_count_q   <= usable_count;
        agreements_q     <= agreements;
        equal_even_q     <= next_equal_even;
        opposite_even_q  <= next_opposite_even;
        equal_odd_q      <= next_equal_odd;
        opposite_odd_q   <= next_opposite_odd;
      end
    end
  end

  // SECOND STAGE: SIGN SUMS
  logic [7:0][5:0] sums;

  for (genvar k = 0; k < 8; k++) begin : g_sum
    assign sums[k] = sign_sum(agreements_q[k], usable_count_q);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      valid          <= 1'b0;
      data_ones_even <= '0;
      data_ones_odd  <= '0;
      err_ones_even  <= '0;
      err_ones_odd   <= '0;
      usable_even    <= '0;
      usable_odd     <= '0;
      above_even     <= '0;
      above_odd      <= '0;
      usable_total   <= '0;
      h2_sum         <= '0;
      hs_sum         <= '0;
      corr_sum       <= '0;
      equal_even     <= '0;
      opposite_even  <= '0;
      equal_odd      <= '0;
      opposite_odd   <= '0;
    end else begin
      valid <= counted;
      if (counted) begin
        data_ones_even <= data_ones_even_q;
        data_ones_odd  <= data_ones_odd_q;
        err_ones_even  <= err_ones_even_q;
        err_ones_odd   <= err_ones_odd_q;
        usable_even    <= usable_even_q;
        usable_odd     <= usable_odd_q;
        above_even     <= above_even_q;
        above_odd      <= above_odd_q;
        usable_total   <= usable_count_q;
        h2_sum         <= sums[0];
        hs_sum         <= sums[hs_pos + 3'd1];
        corr_sum       <= sums;
        equal_even     <= equal_even_q;
        opposite_even  <= opposite_even_q;
        equal_odd      <= equal_odd_q;
        opposite_odd   <= opposite_odd_q;
      end
    end
  end

endmodule
