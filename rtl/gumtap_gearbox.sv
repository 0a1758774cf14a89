// Builds 16-bit data and error words from the 400 MHz captures and hands them to clk100.
module gumtap_gearbox (
  input  logic        clk400,
  input  logic        rst400_n,
  input  logic [3:0]  rx_data,
  input  logic [3:0]  rx_err,
  input  logic        clk100,
  input  logic        rst100_n,
  input  logic        stats_clk,       // clk100 gated with the statistics
  output logic [15:0] word_data,
  output logic        word_valid,
  output logic [15:0] stats_data,
  output logic [15:0] stats_err
);

  // CAPTURE AND SHIFT ON CLK400
  // The newest capture enters at the top, so bit 0 of the shift register is
  // always the oldest bit and, because every capture starts on an even bit,
  // an even one.
  logic [15:0] shift_data;
  logic [15:0] shift_err;
  logic [2:0]  captures;
  logic        full;

  always_ff @(posedge clk400 or negedge rst400_n) begin
    if (!rst400_n) begin
      shift_data <= '0;
      shift_err  <= '0;
      captures   <= '0;
      full       <= 1'b0;
    end else begin
      shift_data <= {rx_data, shift_data[15:4]};
      shift_err  <= {rx_err, shift_err[15:4]};
      if (captures != 3'd4)
        captures <= captures + 3'd1;
      full <= (captures == 3'd3) || (captures == 3'd4);
    end
  end

  // HANDOFF TO CLK100
  // clk100 rises on a clk400 rising edge, so these flops take what the shift
  // register held one clk400 period earlier. That is the last four captures
  // whatever the divider's phase, and consecutive words are contiguous.
  always_ff @(posedge clk100 or negedge rst100_n) begin
    if (!rst100_n) begin
      word_data  <= '0;
      word_valid <= 1'b0;
    end else begin
      word_data  <= shift_data;
      word_valid <= full;
    end
  end

  // The statistics take their own copy on their gated clock, so their adder trees hold still
  // while it is stopped, and the words to the checker do not drive them. The error word is used
  // by the statistics alone.
  always_ff @(posedge stats_clk or negedge rst100_n) begin
    if (!rst100_n) begin
      stats_data <= '0;
      stats_err  <= '0;
    end else begin
      stats_data <= shift_data;
      stats_err  <= shift_err;
    end
  end

endmodule
