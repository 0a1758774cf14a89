// Stand-in for gumtap_logic that shows the last captures on two threshold outputs, for the harness test.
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
  output logic [8:0]  thr_e_a, thr_e_b, thr_e_x, thr_o_a, thr_o_b, thr_o_x,
  output logic        cal_en,
  output logic [1:0]  cal_force,
  output logic [15:0] word,
  output logic        word_valid,
  output logic [15:0] prbs_errors,
  output logic [15:0] status
);

  logic [15:0] data_shift, err_shift;

  always_ff @(posedge clk400 or negedge rst_n)
    if (!rst_n) begin
      data_shift <= '0;
      err_shift  <= '0;
    end else begin
      data_shift <= {rx_data, data_shift[15:4]};
      err_shift  <= {rx_err, err_shift[15:4]};
    end

  // The two newest captures that a clk100 edge sees, newest in the high nibble
  always_ff @(posedge clk100 or negedge rst_n)
    if (!rst_n) begin
      thr_e_a <= '0;
      thr_e_b <= '0;
    end else begin
      thr_e_a <= {1'b0, data_shift[15:8]};
      thr_e_b <= {1'b0, err_shift[15:8]};
    end

  assign status = 16'h0006;
  assign {reg_rdata, ctle_code, h2_code, hs_code, hs_pos, thr_e_x, thr_o_a, thr_o_b, thr_o_x,
          cal_en, cal_force, word, word_valid, prbs_errors} = '0;

endmodule
