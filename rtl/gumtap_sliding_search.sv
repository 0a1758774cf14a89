// Places the sliding tap on the lag whose error correlation has the echo's polarity and stands out most from its neighbours.
module gumtap_sliding_search (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              clear,          // position to zero, idle
  input  logic              start,
  input  logic              abort,
  input  logic              stats_valid,
  input  logic [4:0]        usable_total,
  input  logic [7:0][5:0]   corr_sum,       // entry k: lag k+2
  input  logic [7:0][7:0]   equal_even,     // [j][k]: lags j+2 and k+2 agreed on a usable sample
  input  logic [7:0][7:0]   opposite_even,
  input  logic [7:0][7:0]   equal_odd,
  input  logic [7:0][7:0]   opposite_odd,
  input  logic [11:0]       margin,         // counts
  input  logic [11:0]       score_floor,    // counts, least score of a winner
  input  logic              positive,       // centre lobe expected positive
  output logic              busy,
  output logic              done,           // one cycle, result valid
  output logic              ambiguous,      // with done
  output logic              aliased,        // from the cycle after done: the winner's lag is tied to another
  output logic              sliding_off,    // from the cycle after done: no echo above the floor, tap left off
  output logic [2:0]        position,       // 0 to 5 for lags 3 to 8, from the cycle after done
  output logic [2:0]        winner,         // best position, placed or not
  output logic [13:0]       best_score,     // counts
  output logic [13:0]       second_score
);

  localparam int SETTLE_WORDS = 8;
  localparam int SAMPLES      = 2048;
  localparam int TIE_WORDS    = 3;          // words that must show both relations of two lags

  typedef enum logic [2:0] {IDLE, SETTLE, COLLECT, RANK, FINISH} phase_t;

  phase_t             phase;
  logic [3:0]         settle;
  logic [12:0]        samples;
  logic signed [13:0] corr [8];             // lag k+2, at most 2048 + 15 in size
  logic signed [5:0]  corr_delta [8];
  logic [2:0]         candidate;
  logic [14:0]        best, second;         // twice the score
  logic [2:0]         best_position;

  assign busy          = (phase != IDLE);
  assign done          = (phase == FINISH);
  assign best_score    = best[14:1];
  assign second_score  = second[14:1];
  assign winner        = best_position;

  for (genvar k = 0; k < 8; k++) begin : g_delta
    assign corr_delta[k] = $signed(corr_sum[k]);
  end

  // RANKING
  // The curvature of lag p is t(p) = 2 c(p) - c(p-1) - c(p+1), so nothing is
  // halved. A lag is a candidate only when c(p) itself has the expected
  // polarity, and its score is t(p) with that polarity's sign, or zero when
  // that is not positive. The side lobes of an echo have the opposite sign
  // to its centre, so they can never score. One candidate enters the
  // pipeline per cycle. The selection, the sum of the neighbours, the
  // difference, the signed score and the compare each take a cycle, because
  // a ripple adder of 14 bits alone nearly fills a clk100 cycle at the slow
  // corner.
  logic signed [15:0] left, middle, right;
  logic signed [15:0] neighbours, doubled, difference;
  logic [14:0]        score;
  logic [1:0]         own_sign;                      // c(p) has the expected polarity, stages 2 and 3
  logic               rising;                        // the signed curvature is above zero
  logic [3:0]         valid_stages;                  // selection, neighbours, difference, score
  logic [2:0]         stage_position [4];
  logic               issuing;
  logic [15:0]        best_lead;

  assign issuing   = (phase == RANK) && (candidate <= 3'd5);
  assign best_lead = {1'b0, best} - {1'b0, second};
  assign rising    = positive ? (!difference[15] && (difference != '0)) : difference[15];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      left         <= '0;
      middle       <= '0;
      right        <= '0;
      neighbours   <= '0;
      doubled      <= '0;
      difference   <= '0;
      own_sign     <= '0;
      score        <= '0;
      valid_stages <= '0;
      for (int i = 0; i < 4; i++)
        stage_position[i] <= '0;
    end else begin
      left              <= corr[candidate];
      middle            <= corr[candidate + 3'd1];
      right             <= corr[candidate + 3'd2];
      neighbours        <= left + right;
      doubled           <= middle <<< 1;
      own_sign[0]       <= positive ? (!middle[15] && (middle != '0)) : middle[15];
      difference        <= doubled - neighbours;
      own_sign[1]       <= own_sign[0];
      if (own_sign[1] && rising)
        score <= positive ? difference[14:0] : 15'(-difference);
      else
        score <= '0;
      valid_stages      <= {valid_stages[2:0], issuing};
      stage_position[0] <= candidate;
      for (int i = 1; i < 4; i++)
        stage_position[i] <= stage_position[i-1];
    end
  end

  // TIED LAGS
  // On PRBS7 the usable samples fix d[n-6], d[n-7] and d[n-8] up to sign, so
  // their correlations are equal by construction, and a side lobe can still
  // give one of them a clear lead. Each pair of lags counts, per half, the
  // words in which the two decisions agreed and the words in which they
  // differed. A pair that lacks either relation in either half is tied, and
  // a winner tied to any other lag is ambiguous whatever its lead. Counting
  // words rather than setting a flag keeps one decision error from hiding a
  // tie.
  logic [7:0][7:0] tied;
  logic [7:0]      lag_tied;
  logic            winner_tied;
  logic            collecting, restarting;

  assign collecting = (phase == COLLECT) && stats_valid && !clear && !abort;
  assign restarting = clear || ((phase == IDLE) && start && !abort);

  for (genvar j = 0; j < 8; j++) begin : g_first
    for (genvar k = 0; k < 8; k++) begin : g_second
      if (j < k) begin : g_pair
        logic [1:0] equal_even_words, opposite_even_words, equal_odd_words, opposite_odd_words;

        always_ff @(posedge clk or negedge rst_n) begin
          if (!rst_n) begin
            equal_even_words    <= '0;
            opposite_even_words <= '0;
            equal_odd_words     <= '0;
            opposite_odd_words  <= '0;
          end else if (restarting) begin
            equal_even_words    <= '0;
            opposite_even_words <= '0;
            equal_odd_words     <= '0;
            opposite_odd_words  <= '0;
          end else if (collecting) begin
            if (equal_even[j][k] && equal_even_words != 2'(TIE_WORDS))
              equal_even_words <= equal_even_words + 2'd1;
            if (opposite_even[j][k] && opposite_even_words != 2'(TIE_WORDS))
              opposite_even_words <= opposite_even_words + 2'd1;
            if (equal_odd[j][k] && equal_odd_words != 2'(TIE_WORDS))
              equal_odd_words <= equal_odd_words + 2'd1;
            if (opposite_odd[j][k] && opposite_odd_words != 2'(TIE_WORDS))
              opposite_odd_words <= opposite_odd_words + 2'd1;
          end
        end

        assign tied[j][k] = (equal_even_words != 2'(TIE_WORDS)) || (opposite_even_words != 2'(TIE_WORDS))
                            || (equal_odd_words != 2'(TIE_WORDS)) || (opposite_odd_words != 2'(TIE_WORDS));
      end else begin : g_none
        assign tied[j][k] = 1'b0;
      end
    end
  end

  // Lag j+2 is tied when any pair that holds it is
  for (genvar j = 0; j < 8; j++) begin : g_lag
    logic [7:0] partners;
    for (genvar k = 0; k < 8; k++) begin : g_partner
      if (j < k) begin : g_after
        assign partners[k] = tied[j][k];
      end else if (k < j) begin : g_before
        assign partners[k] = tied[k][j];
      end else begin : g_self
        assign partners[k] = 1'b0;
      end
    end
    assign lag_tied[j] = |partners;
  end

  // VERDICT
  // Every search ends in exactly one of three ways. A tied winner is
  // ambiguous at any score, because the pattern and not the channel chose
  // it. A winner under the floor, or a search in which no lag scored, is the
  // channel's own tail: no echo stands out, so the tap stays off and
  // training goes on. A winner at or above the floor is placed when it leads
  // the runner-up by the margin, and is ambiguous otherwise.
  logic no_score, under_floor, unplaced;

  assign no_score    = (best == '0);
  assign under_floor = (best < {2'b00, score_floor, 1'b0});
  assign winner_tied = lag_tied[best_position + 3'd1];
  assign ambiguous   = !no_score && (winner_tied || (!under_floor && best_lead < {3'b000, margin, 1'b0}));
  assign unplaced    = no_score || (under_floor && !winner_tied);

  // CONTROL
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase         <= IDLE;
      settle        <= '0;
      samples       <= '0;
      for (int k = 0; k < 8; k++)
        corr[k] <= '0;
      candidate     <= '0;
      best          <= '0;
      second        <= '0;
      best_position <= '0;
      position      <= '0;
      aliased       <= 1'b0;
      sliding_off   <= 1'b0;
    end else if (clear) begin
      phase         <= IDLE;
      position      <= '0;
      aliased       <= 1'b0;
      sliding_off   <= 1'b0;
      best          <= '0;
      second        <= '0;
      best_position <= '0;
    end else if (abort) begin
      phase <= IDLE;
    end else begin
      case (phase)
        IDLE: begin
          if (start) begin
            phase   <= SETTLE;
            settle  <= 4'(SETTLE_WORDS);
            samples <= '0;
            for (int k = 0; k < 8; k++)
              corr[k] <= '0;
          end
        end

        SETTLE: begin
          if (stats_valid) begin
            if (settle == 4'd1)
              phase <= COLLECT;
            settle <= settle - 4'd1;
          end
        end

        COLLECT: begin
          if (samples >= 13'(SAMPLES)) begin
            phase         <= RANK;
            candidate     <= '0;
            best          <= '0;
            second        <= '0;
            best_position <= '0;
          end else if (stats_valid) begin
            for (int k = 0; k < 8; k++)
              corr[k] <= corr[k] + corr_delta[k];
            samples <= samples + 13'(usable_total);
          end
        end

        RANK: begin
          if (candidate <= 3'd5)
            candidate <= candidate + 3'd1;
          if (valid_stages[3]) begin
            if (score > best) begin
              second        <= best;
              best          <= score;
              best_position <= stage_position[3];
            end else if (score > second) begin
              second <= score;
            end
            if (stage_position[3] == 3'd5)
              phase <= FINISH;
          end
        end

        FINISH: begin
          phase       <= IDLE;
          aliased     <= winner_tied;
          sliding_off <= unplaced;
          if (!ambiguous && !unplaced)
            position <= best_position;
        end

        default: phase <= IDLE;
      endcase
    end
  end

endmodule
