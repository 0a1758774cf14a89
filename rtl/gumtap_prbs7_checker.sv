// PRBS7 (x^7 + x^6 + 1) checker that seeds from the received words and then counts bit errors.
module gumtap_prbs7_checker (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear_count,
  input  logic        word_valid,
  input  logic [15:0] word,            // bit 0 oldest
  output logic        locked,
  output logic [15:0] errors           // saturating
);

  localparam int LOCK_WORDS  = 2;      // clean predicted words before lock
  localparam int UNLOCK_BITS = 5;      // errors in one word that drop lock

  // State holds the last seven bits, bit 0 oldest (d[n-7]) and bit 6 newest.
  logic [6:0]  state;
  logic        seeded;
  logic [1:0]  clean_words;
  logic [15:0] predicted;

  // PREDICTION
  // d[n] = d[n-6] xor d[n-7], unrolled over the word
  always_comb begin
    logic [22:0] sequence_bits;
    sequence_bits        = '0;
    sequence_bits[6:0]   = state;
    for (int i = 0; i < 16; i++)
      sequence_bits[7+i] = sequence_bits[i+1] ^ sequence_bits[i];
    predicted = sequence_bits[22:7];
  end

  // COMPARE
  // Acquisition needs only a clean word, which an OR of the difference gives at once. The count
  // and the loss of lock take the difference from a flop, so while the checker stays locked the
  // popcount sees only real mismatches instead of the skew between word and prediction.
  logic [15:0] difference, compared;
  logic        clean_word;
  logic [4:0]  mismatches;             // of the word compared one cycle earlier
  logic        losing;                 // that word dropped lock

  assign difference = predicted ^ word;
  assign clean_word = (difference == '0);

  // Mismatches as a tree of small adders
  logic [1:0]  pairs [8];
  logic [2:0]  quads [4];
  logic [3:0]  octets [2];

  for (genvar i = 0; i < 8; i++) begin : g_pairs
    assign pairs[i] = {1'b0, compared[2*i]} + {1'b0, compared[2*i+1]};
  end
  for (genvar i = 0; i < 4; i++) begin : g_quads
    assign quads[i] = {1'b0, pairs[2*i]} + {1'b0, pairs[2*i+1]};
  end
  for (genvar i = 0; i < 2; i++) begin : g_octets
    assign octets[i] = {1'b0, quads[2*i]} + {1'b0, quads[2*i+1]};
  end
  assign mismatches = {1'b0, octets[0]} + {1'b0, octets[1]};
  assign losing     = (mismatches >= 5'(UNLOCK_BITS));

  // A word that dropped lock is handled one cycle late, as if lock had dropped on time: the next
  // word reseeds and is not counted. The count of a locked word reaches errors two cycles later,
  // so the popcount and the 16-bit addition are not in series.
  logic        in_lock, in_seed;
  logic        cleared;                // the compared word came before a clear
  logic [4:0]  pending;
  logic [16:0] next_errors;

  assign in_lock     = locked && !losing;
  assign in_seed     = seeded && !losing;
  assign next_errors = {1'b0, errors} + 17'(pending);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= '0;
      seeded      <= 1'b0;
      clean_words <= '0;
      locked      <= 1'b0;
      errors      <= '0;
      compared    <= '0;
      cleared     <= 1'b0;
      pending     <= '0;
    end else begin
      if (clear_count)
        errors <= '0;
      else
        errors <= next_errors[16] ? 16'hffff : next_errors[15:0];
      pending  <= (clear_count || cleared) ? 5'd0 : mismatches;
      cleared  <= clear_count;
      compared <= (word_valid && in_lock) ? difference : '0;

      if (losing) begin
        locked      <= 1'b0;
        seeded      <= 1'b0;
        clean_words <= '0;
      end

      if (word_valid) begin
        if (in_lock) begin
          // Free run on the prediction, so one bit error counts once
          state <= predicted[15:9];
        end else begin
          // Reseed from the received bits until the prediction holds. An
          // all-zero seed is the LFSR's stuck state and never counts.
          state  <= word[15:9];
          seeded <= (word[15:9] != 7'd0);
          if (in_seed && clean_word) begin
            if (clean_words == 2'(LOCK_WORDS - 1))
              locked <= 1'b1;
            clean_words <= clean_words + 2'd1;
          end else begin
            clean_words <= '0;
          end
        end
      end
    end
  end

endmodule
