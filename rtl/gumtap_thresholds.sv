// Threshold codes of the six slicers: level or h1 plus trim, saturated.
module gumtap_thresholds (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              use_h1,        // 0 puts A and B at their trims
  input  logic [5:0]        h1_scale,      // error-slicer LSB over data-slicer LSB, in 1/16
  input  logic signed [8:0] level_even,
  input  logic signed [8:0] level_odd,
  input  logic signed [8:0] trim_e_a,
  input  logic signed [8:0] trim_e_b,
  input  logic signed [8:0] trim_e_x,
  input  logic signed [8:0] trim_o_a,
  input  logic signed [8:0] trim_o_b,
  input  logic signed [8:0] trim_o_x,
  output logic [8:0]        thr_e_a,
  output logic [8:0]        thr_e_b,
  output logic [8:0]        thr_e_x,
  output logic [8:0]        thr_o_a,
  output logic [8:0]        thr_o_b,
  output logic [8:0]        thr_o_x
);

  function automatic logic [8:0] saturate(input logic signed [10:0] value);
    if (value > 11'sd255)
      return 9'h0ff;
    else if (value < -11'sd256)
      return 9'h100;
    else
      return value[8:0];
  endfunction

  // h1 beyond +-511 saturates every sum below anyway
  function automatic logic signed [10:0] clamp(input logic signed [17:0] value);
    if (value > 18'sd511)
      return 11'sd511;
    else if (value < -18'sd512)
      return -11'sd512;
    else
      return value[10:0];
  endfunction

  function automatic logic signed [10:0] widen(input logic signed [8:0] value);
    return {{2{value[8]}}, value};
  endfunction

  // h1 is half the level difference in error-slicer codes. The data slicers
  // have a finer LSB behind the summer (about 1.8 times finer), so A and B
  // take h1 x h1_scale / 16, rounded to nearest: (difference x scale + 16) / 32.
  logic signed [10:0] level_difference;
  logic signed [10:0] difference;
  logic signed [17:0] product;
  logic signed [10:0] h1;

  assign level_difference = widen(level_even) - widen(level_odd);

  // The subtraction, the product, the clamp and the sums below each have
  // their own flop, so no two adders are in series.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      difference <= '0;
      product    <= '0;
      h1         <= '0;
    end else begin
      difference <= use_h1 ? level_difference : 11'sd0;
      product    <= difference * $signed({1'b0, h1_scale}) + 18'sd16;
      h1         <= clamp(product >>> 5);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      thr_e_a <= '0;
      thr_e_b <= '0;
      thr_e_x <= '0;
      thr_o_a <= '0;
      thr_o_b <= '0;
      thr_o_x <= '0;
    end else begin
      thr_e_a <= saturate(h1 + widen(trim_e_a));
      thr_e_b <= saturate(-h1 + widen(trim_e_b));
      thr_e_x <= saturate(widen(level_even) + widen(trim_e_x));
      thr_o_a <= saturate(h1 + widen(trim_o_a));
      thr_o_b <= saturate(-h1 + widen(trim_o_b));
      thr_o_x <= saturate(widen(level_odd) + widen(trim_o_x));
    end
  end

endmodule
