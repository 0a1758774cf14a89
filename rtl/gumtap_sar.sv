// Nine-step binary search of a two's complement code over -256 to 255.
module gumtap_sar (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              clear,    // code to zero, idle
  input  logic              start,    // first trial at code 0
  input  logic              step,     // one decision taken at the trial code
  input  logic              raise,    // the input sits above the trial code
  output logic signed [8:0] code,
  output logic              busy,
  output logic              at_rail
);

  // Offset binary: trial = code + 256, so bit 8 set is code 0.
  logic [8:0] trial;
  logic [3:0] position;

  assign code    = $signed({~trial[8], trial[7:0]});
  assign at_rail = (trial == 9'd0) || (trial == 9'h1ff);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trial    <= 9'h100;
      position <= '0;
      busy     <= 1'b0;
    end else if (clear) begin
      trial    <= 9'h100;
      position <= '0;
      busy     <= 1'b0;
    end else if (start) begin
      trial    <= 9'h100;
      position <= 4'd8;
      busy     <= 1'b1;
    end else if (busy && step) begin
      if (position == 4'd0) begin
        trial[0] <= raise;
        busy     <= 1'b0;
      end else begin
        trial[position]        <= raise;
        trial[position - 4'd1] <= 1'b1;
        position               <= position - 4'd1;
      end
    end
  end

endmodule
