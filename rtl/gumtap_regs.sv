// Register block on clk100 with refused-write reporting.
module gumtap_regs #(
  parameter logic [2:0] CTLE_DEFAULT = 3'd4
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [4:0]        reg_addr,
  input  logic [15:0]       reg_wdata,
  input  logic              reg_we,
  output logic [15:0]       reg_rdata,       // combinational on reg_addr
  // status and results
  input  logic [2:0]        state,
  input  logic [3:0]        cause,
  input  logic              prbs_locked,
  input  logic [15:0]       prbs_errors,
  input  logic [5:0]        h2_code,
  input  logic [5:0]        hs_code,
  input  logic [2:0]        hs_pos,
  input  logic signed [8:0] level_even,
  input  logic signed [8:0] level_odd,
  input  logic signed [8:0] trim_e_a,
  input  logic signed [8:0] trim_e_b,
  input  logic signed [8:0] trim_e_x,
  input  logic signed [8:0] trim_o_a,
  input  logic signed [8:0] trim_o_b,
  input  logic signed [8:0] trim_o_x,
  input  logic [13:0]       best_score,
  input  logic [13:0]       second_score,
  input  logic [2:0]        search_winner,
  input  logic              search_aliased,
  input  logic              sliding_off,
  // control
  output logic              restart,         // CTRL written
  output logic              prbs_clear,
  output logic              run,
  output logic              keep_adapt,
  output logic [2:0]        ctle,
  output logic [15:0]       timeout_reset,
  output logic [15:0]       timeout_load,
  output logic [15:0]       timeout_cal,
  output logic [15:0]       timeout_adapt,
  output logic [15:0]       timeout_search,
  output logic [15:0]       timeout_track,
  output logic [11:0]       search_margin,
  output logic [11:0]       search_floor,
  output logic              search_positive,
  output logic [5:0]        h1_scale,        // error-slicer LSB over data-slicer LSB, in 1/16
  output logic [9:0]        level_step,
  output logic [9:0]        h2_step,
  output logic [9:0]        hs_step,
  output logic [15:0]       adapt_samples,
  output logic [15:0]       track_samples,
  output logic [15:0]       status
);

  // ADDRESSES
  localparam logic [4:0] CTRL           = 5'h00;
  localparam logic [4:0] STATUS         = 5'h01;
  localparam logic [4:0] CTLE           = 5'h02;
  localparam logic [4:0] H2             = 5'h03;
  localparam logic [4:0] HS             = 5'h04;
  localparam logic [4:0] HS_POS         = 5'h05;
  localparam logic [4:0] LEVEL_EVEN     = 5'h06;
  localparam logic [4:0] LEVEL_ODD      = 5'h07;
  localparam logic [4:0] TRIM_E_A       = 5'h08;
  localparam logic [4:0] TRIM_E_B       = 5'h09;
  localparam logic [4:0] TRIM_E_X       = 5'h0a;
  localparam logic [4:0] TRIM_O_A       = 5'h0b;
  localparam logic [4:0] TRIM_O_B       = 5'h0c;
  localparam logic [4:0] TRIM_O_X       = 5'h0d;
  localparam logic [4:0] PRBS_ERRORS    = 5'h0e;
  localparam logic [4:0] SEARCH_BEST    = 5'h0f;
  localparam logic [4:0] SEARCH_SECOND  = 5'h10;
  localparam logic [4:0] TIMEOUT_RESET  = 5'h11;
  localparam logic [4:0] TIMEOUT_LOAD   = 5'h12;
  localparam logic [4:0] TIMEOUT_CAL    = 5'h13;
  localparam logic [4:0] TIMEOUT_ADAPT  = 5'h14;
  localparam logic [4:0] TIMEOUT_SEARCH = 5'h15;
  localparam logic [4:0] TIMEOUT_TRACK  = 5'h16;
  localparam logic [4:0] SEARCH_MARGIN  = 5'h17;
  localparam logic [4:0] LEVEL_STEP     = 5'h18;
  localparam logic [4:0] H2_STEP        = 5'h19;
  localparam logic [4:0] HS_STEP        = 5'h1a;
  localparam logic [4:0] ADAPT_SAMPLES  = 5'h1b;
  localparam logic [4:0] TRACK_SAMPLES  = 5'h1c;
  localparam logic [4:0] SEARCH_RESULT  = 5'h1d;
  localparam logic [4:0] SEARCH_FLOOR   = 5'h1e;
  localparam logic [4:0] H1_SCALE       = 5'h1f;

  // RESET VALUES
  localparam logic [15:0] TIMEOUT_RESET_DEFAULT  = 16'd64;
  localparam logic [15:0] TIMEOUT_LOAD_DEFAULT   = 16'd128;
  localparam logic [15:0] TIMEOUT_CAL_DEFAULT    = 16'd512;
  localparam logic [15:0] TIMEOUT_ADAPT_DEFAULT  = 16'd4096;
  localparam logic [15:0] TIMEOUT_SEARCH_DEFAULT = 16'd1536;
  localparam logic [15:0] TIMEOUT_TRACK_DEFAULT  = 16'd4096;
  localparam logic [11:0] SEARCH_MARGIN_DEFAULT  = 12'd32;
  localparam logic [11:0] SEARCH_FLOOR_DEFAULT   = 12'd976;
  localparam logic [5:0]  H1_SCALE_DEFAULT       = 6'd23;
  localparam logic [9:0]  LEVEL_STEP_DEFAULT     = 10'd16;
  localparam logic [9:0]  H2_STEP_DEFAULT        = 10'd16;
  localparam logic [9:0]  HS_STEP_DEFAULT        = 10'd16;
  localparam logic [15:0] ADAPT_SAMPLES_DEFAULT  = 16'd8192;
  localparam logic [15:0] TRACK_SAMPLES_DEFAULT  = 16'd8192;

  logic refused;

  assign status = {5'd0, sliding_off, prbs_locked, refused, cause, 1'b0, state};

  // WRITES
  // A value outside the field's range or a write to a read-only register
  // leaves every register as it was and sets STATUS bit 8.
  logic accept;

  always_comb begin
    case (reg_addr)
      CTRL:                      accept = (reg_wdata[15:2] == '0);
      STATUS:                    accept = 1'b1;
      CTLE:                      accept = (reg_wdata[15:3] == '0);
      PRBS_ERRORS:               accept = (reg_wdata == '0);
      TIMEOUT_RESET, TIMEOUT_LOAD, TIMEOUT_CAL,
      TIMEOUT_ADAPT, TIMEOUT_SEARCH, TIMEOUT_TRACK,
      ADAPT_SAMPLES, TRACK_SAMPLES:
                                 accept = (reg_wdata != '0);
      SEARCH_MARGIN:             accept = (reg_wdata[15:12] == '0);
      SEARCH_FLOOR:              accept = (reg_wdata[14:12] == '0);
      H1_SCALE:                  accept = (reg_wdata[15:6] == '0);
      LEVEL_STEP, H2_STEP, HS_STEP:
                                 accept = (reg_wdata[15:10] == '0) && (reg_wdata != '0);
      default:                   accept = 1'b0;
    endcase
  end

  assign restart    = reg_we && accept && (reg_addr == CTRL);
  assign prbs_clear = reg_we && accept && (reg_addr == PRBS_ERRORS);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run             <= 1'b0;
      keep_adapt      <= 1'b0;
      refused         <= 1'b0;
      ctle            <= CTLE_DEFAULT;
      timeout_reset   <= TIMEOUT_RESET_DEFAULT;
      timeout_load    <= TIMEOUT_LOAD_DEFAULT;
      timeout_cal     <= TIMEOUT_CAL_DEFAULT;
      timeout_adapt   <= TIMEOUT_ADAPT_DEFAULT;
      timeout_search  <= TIMEOUT_SEARCH_DEFAULT;
      timeout_track   <= TIMEOUT_TRACK_DEFAULT;
      search_margin   <= SEARCH_MARGIN_DEFAULT;
      search_floor    <= SEARCH_FLOOR_DEFAULT;
      search_positive <= 1'b0;
      h1_scale        <= H1_SCALE_DEFAULT;
      level_step      <= LEVEL_STEP_DEFAULT;
      h2_step         <= H2_STEP_DEFAULT;
      hs_step         <= HS_STEP_DEFAULT;
      adapt_samples   <= ADAPT_SAMPLES_DEFAULT;
      track_samples   <= TRACK_SAMPLES_DEFAULT;
    end else if (reg_we) begin
      if (!accept) begin
        refused <= 1'b1;
      end else begin
        case (reg_addr)
          CTRL: begin
            run        <= reg_wdata[0];
            keep_adapt <= reg_wdata[1];
          end
          STATUS:         refused        <= 1'b0;
          CTLE:           ctle           <= reg_wdata[2:0];
          TIMEOUT_RESET:  timeout_reset  <= reg_wdata;
          TIMEOUT_LOAD:   timeout_load   <= reg_wdata;
          TIMEOUT_CAL:    timeout_cal    <= reg_wdata;
          TIMEOUT_ADAPT:  timeout_adapt  <= reg_wdata;
          TIMEOUT_SEARCH: timeout_search <= reg_wdata;
          TIMEOUT_TRACK:  timeout_track  <= reg_wdata;
          SEARCH_MARGIN:  search_margin  <= reg_wdata[11:0];
          SEARCH_FLOOR: begin
            search_floor    <= reg_wdata[11:0];
            search_positive <= reg_wdata[15];
          end
          H1_SCALE:       h1_scale       <= reg_wdata[5:0];
          LEVEL_STEP:     level_step     <= reg_wdata[9:0];
          H2_STEP:        h2_step        <= reg_wdata[9:0];
          HS_STEP:        hs_step        <= reg_wdata[9:0];
          ADAPT_SAMPLES:  adapt_samples  <= reg_wdata;
          TRACK_SAMPLES:  track_samples  <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  // READS
  function automatic logic [15:0] extend(input logic signed [8:0] value);
    return {{7{value[8]}}, value};
  endfunction

  always_comb begin
    case (reg_addr)
      CTRL:           reg_rdata = {14'd0, keep_adapt, run};
      STATUS:         reg_rdata = status;
      CTLE:           reg_rdata = {13'd0, ctle};
      H2:             reg_rdata = {10'd0, h2_code};
      HS:             reg_rdata = {10'd0, hs_code};
      HS_POS:         reg_rdata = {13'd0, hs_pos};
      LEVEL_EVEN:     reg_rdata = extend(level_even);
      LEVEL_ODD:      reg_rdata = extend(level_odd);
      TRIM_E_A:       reg_rdata = extend(trim_e_a);
      TRIM_E_B:       reg_rdata = extend(trim_e_b);
      TRIM_E_X:       reg_rdata = extend(trim_e_x);
      TRIM_O_A:       reg_rdata = extend(trim_o_a);
      TRIM_O_B:       reg_rdata = extend(trim_o_b);
      TRIM_O_X:       reg_rdata = extend(trim_o_x);
      PRBS_ERRORS:    reg_rdata = prbs_errors;
      SEARCH_BEST:    reg_rdata = {2'd0, best_score};
      SEARCH_SECOND:  reg_rdata = {2'd0, second_score};
      TIMEOUT_RESET:  reg_rdata = timeout_reset;
      TIMEOUT_LOAD:   reg_rdata = timeout_load;
      TIMEOUT_CAL:    reg_rdata = timeout_cal;
      TIMEOUT_ADAPT:  reg_rdata = timeout_adapt;
      TIMEOUT_SEARCH: reg_rdata = timeout_search;
      TIMEOUT_TRACK:  reg_rdata = timeout_track;
      SEARCH_MARGIN:  reg_rdata = {4'd0, search_margin};
      LEVEL_STEP:     reg_rdata = {6'd0, level_step};
      H2_STEP:        reg_rdata = {6'd0, h2_step};
      HS_STEP:        reg_rdata = {6'd0, hs_step};
      ADAPT_SAMPLES:  reg_rdata = adapt_samples;
      TRACK_SAMPLES:  reg_rdata = track_samples;
      SEARCH_RESULT:  reg_rdata = {12'd0, search_aliased, search_winner};
      SEARCH_FLOOR:   reg_rdata = {search_positive, 3'd0, search_floor};
      H1_SCALE:       reg_rdata = {10'd0, h1_scale};
      default:        reg_rdata = '0;
    endcase
  end

endmodule
