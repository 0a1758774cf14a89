// Sign-sign LMS code with an up/down accumulator that steps the code one LSB at its threshold.
module gumtap_lms_tap #(
  parameter int CODE_WIDTH = 9,
  parameter int CODE_MIN   = -256,
  parameter int CODE_MAX   = 255
) (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic                         clear,      // code and accumulator to zero
  input  logic                         load,       // code from load_code, accumulator to zero
  input  logic signed [CODE_WIDTH-1:0] load_code,
  input  logic                         enable,
  input  logic signed [5:0]            sum,        // this word's sign sum
  input  logic [9:0]                   threshold,  // 1 to 1023
  output logic signed [CODE_WIDTH-1:0] code,
  output logic                         at_rail
);

  localparam logic signed [CODE_WIDTH-1:0] MIN = CODE_WIDTH'(CODE_MIN);
  localparam logic signed [CODE_WIDTH-1:0] MAX = CODE_WIDTH'(CODE_MAX);

  // The step is decided on the registered accumulator, in parallel with the
  // next sum, so the adder and the compare are not in series. The code then
  // steps one word after the threshold is passed, and that word's sum starts
  // the new accumulation.
  logic signed [11:0] accumulator;
  logic signed [11:0] extended_sum;
  logic signed [11:0] limit;

  assign extended_sum = {{6{sum[5]}}, sum};
  assign limit        = $signed({2'b00, threshold});
  assign at_rail      = (code == MIN) || (code == MAX);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code        <= '0;
      accumulator <= '0;
    end else if (clear) begin
      code        <= '0;
      accumulator <= '0;
    end else if (load) begin
      code        <= load_code;
      accumulator <= '0;
    end else if (enable) begin
      if (accumulator >= limit) begin
        accumulator <= extended_sum;
        if (code != MAX)
          code <= code + 1'b1;
      end else if (accumulator <= -limit) begin
        accumulator <= extended_sum;
        if (code != MIN)
          code <= code - 1'b1;
      end else begin
        accumulator <= accumulator + extended_sum;
      end
    end
  end

endmodule
