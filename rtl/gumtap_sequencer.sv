// Bring-up sequencer with a time-out on every training state and a FAIL cause.
module gumtap_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,          // CTRL written
  input  logic        run,
  input  logic        keep_adapt,
  input  logic [15:0] timeout_reset,
  input  logic [15:0] timeout_load,
  input  logic [15:0] timeout_cal,
  input  logic [15:0] timeout_adapt,
  input  logic [15:0] timeout_search,
  input  logic [15:0] timeout_track,
  input  logic [15:0] adapt_samples,
  input  logic [15:0] track_samples,
  input  logic        stats_valid,
  input  logic [4:0]  usable_total,
  input  logic        cal_done,
  input  logic        cal_rail,
  input  logic        coarse_done,
  input  logic        search_done,
  input  logic        search_ambiguous,
  input  logic        sliding_off,      // the search left the sliding tap off
  input  logic        level_rail,
  input  logic        h2_rail,
  input  logic        hs_rail,
  output logic [2:0]  state,
  output logic [3:0]  cause,
  output logic        clear_codes,
  output logic        load_ctle,
  output logic        cal_start,
  output logic        coarse_start,
  output logic        search_start,
  output logic        adapt_main,
  output logic        adapt_sliding,
  output logic        use_h1,
  output logic        cal_active,
  output logic        adapt_active,
  output logic        search_active
);

  // STATES AND CAUSES
  localparam logic [2:0] RESET  = 3'd0;
  localparam logic [2:0] LOAD   = 3'd1;
  localparam logic [2:0] CAL    = 3'd2;
  localparam logic [2:0] ADAPT  = 3'd3;
  localparam logic [2:0] SEARCH = 3'd4;
  localparam logic [2:0] TRACK  = 3'd5;
  localparam logic [2:0] LOCKED = 3'd6;
  localparam logic [2:0] FAIL   = 3'd7;

  localparam logic [3:0] CAUSE_NONE      = 4'd0;
  localparam logic [3:0] CAUSE_TIMEOUT   = 4'd1;
  localparam logic [3:0] CAUSE_CAL_RAIL  = 4'd2;
  localparam logic [3:0] CAUSE_AMBIGUOUS = 4'd3;
  localparam logic [3:0] CAUSE_CODE_RAIL = 4'd4;

  localparam int RESET_CYCLES    = 4;    // gearbox and history filled
  localparam int LOAD_CYCLES     = 32;   // CTLE code settles at the summer
  localparam int POSITION_CYCLES = 4;    // hs_pos through its output flop and the statistics

  logic [15:0] timer;
  logic [15:0] timeout;
  logic [16:0] samples;              // usable samples so far, one word late
  logic        lms_phase;            // ADAPT past its coarse search

  always_comb begin
    case (state)
      RESET:   timeout = timeout_reset;
      LOAD:    timeout = timeout_load;
      CAL:     timeout = timeout_cal;
      ADAPT:   timeout = timeout_adapt;
      SEARCH:  timeout = timeout_search;
      TRACK:   timeout = timeout_track;
      default: timeout = 16'hffff;
    endcase
  end

  // CONTROL TO THE ENGINES
  assign clear_codes   = (state == RESET);
  assign load_ctle     = (state == LOAD);
  assign cal_active    = (state == CAL);
  assign adapt_active  = (state == ADAPT);
  assign search_active = (state == SEARCH);
  assign adapt_main    = (state == ADAPT && lms_phase) || (state == SEARCH) || (state == TRACK)
                         || (state == LOCKED && keep_adapt);
  assign adapt_sliding = ((state == TRACK && timer >= 16'(POSITION_CYCLES)) || (state == LOCKED && keep_adapt))
                         && !sliding_off;

  // TRANSITIONS
  logic [2:0] next_state;
  logic [3:0] next_cause;
  logic       timed_state;

  assign timed_state = (state != LOCKED) && (state != FAIL) && !(state == RESET && !run);

  always_comb begin
    next_state = state;
    next_cause = cause;

    case (state)
      RESET:
        if (run && stats_valid && timer >= 16'(RESET_CYCLES))
          next_state = LOAD;

      LOAD:
        if (timer >= 16'(LOAD_CYCLES))
          next_state = CAL;

      CAL:
        if (cal_done) begin
          if (cal_rail) begin
            next_state = FAIL;
            next_cause = CAUSE_CAL_RAIL;
          end else begin
            next_state = ADAPT;
          end
        end

      ADAPT:
        if (lms_phase && samples >= 17'(adapt_samples)) begin
          if (level_rail || h2_rail) begin
            next_state = FAIL;
            next_cause = CAUSE_CODE_RAIL;
          end else begin
            next_state = SEARCH;
          end
        end

      SEARCH:
        if (search_done) begin
          if (search_ambiguous) begin
            next_state = FAIL;
            next_cause = CAUSE_AMBIGUOUS;
          end else begin
            next_state = TRACK;
          end
        end

      TRACK:
        if (samples >= 17'(track_samples)) begin
          if (level_rail || h2_rail || hs_rail) begin
            next_state = FAIL;
            next_cause = CAUSE_CODE_RAIL;
          end else begin
            next_state = LOCKED;
          end
        end

      default: ;
    endcase

    if (next_state == state && timed_state && timer >= timeout) begin
      next_state = FAIL;
      next_cause = CAUSE_TIMEOUT;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= RESET;
      cause        <= CAUSE_NONE;
      timer        <= '0;
      samples      <= '0;
      lms_phase    <= 1'b0;
      use_h1       <= 1'b0;
      cal_start    <= 1'b0;
      coarse_start <= 1'b0;
      search_start <= 1'b0;
    end else if (restart) begin
      state        <= RESET;
      cause        <= CAUSE_NONE;
      timer        <= '0;
      samples      <= '0;
      lms_phase    <= 1'b0;
      use_h1       <= 1'b0;
      cal_start    <= 1'b0;
      coarse_start <= 1'b0;
      search_start <= 1'b0;
    end else begin
      state        <= next_state;
      cause        <= next_cause;
      cal_start    <= (state != CAL) && (next_state == CAL);
      coarse_start <= (state != ADAPT) && (next_state == ADAPT);
      search_start <= (state != SEARCH) && (next_state == SEARCH);

      if (next_state != state) begin
        timer   <= '0;
        samples <= '0;
      end else begin
        if (timed_state && timer != 16'hffff)
          timer <= timer + 16'd1;
        if (((state == ADAPT && lms_phase) || state == TRACK) && stats_valid)
          samples <= samples + 17'(usable_total);
      end

      if (state == ADAPT && coarse_done) begin
        lms_phase <= 1'b1;
        use_h1    <= 1'b1;
      end
      if (next_state == RESET || (state != ADAPT && next_state == ADAPT))
        lms_phase <= 1'b0;
      if (next_state == RESET)
        use_h1 <= 1'b0;
    end
  end

endmodule
