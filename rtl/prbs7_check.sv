// -----------------------------------------------------------------------------
// prbs7_check.sv    Self-synchronising PRBS7 checker with lock and error count
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Each bit is predicted from the received bits 6 and 7 before it, so the
// checker needs no seed and no word alignment. One line error shows as three
// prediction errors. The count runs only while locked and stops at its top.
// All zeros also satisfy the recurrence, so a word of zeros, which PRBS7
// never sends (its longest run of zeros is 6), counts as bad for the lock.
// Each half word's errors are registered, with whether the word counts, and
// reach the count one word later.
module prbs7_check #(
  parameter int LOCK_WORDS   = 16,
  parameter int UNLOCK_WORDS = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] data,
  input  logic        clear,
  output logic        locked,
  output logic [15:0] errors
);

  logic [6:0]  history;
  logic [16:0] bits;
  logic [15:0] wrong;
  logic [3:0]  low_wrong;
  logic [3:0]  high_wrong;
  logic [3:0]  low_errors;
  logic [3:0]  high_errors;
  logic        word_counts;
  logic [4:0]  good_words;
  logic [2:0]  bad_words;
  logic [16:0] errors_sum;
  logic        clean;

  // bits[n + 7] is data[n], and x^7 + x^6 + 1 predicts bits[m] from bits[m - 7] and bits[m - 6]
  assign bits  = {data[9:0], history};
  assign wrong = data ^ bits[15:0] ^ bits[16:1];

  always_comb begin
    low_wrong  = 4'd0;
    high_wrong = 4'd0;
    for (int n = 0; n < 8; n++) begin
      low_wrong  = low_wrong  + {3'd0, wrong[n]};
      high_wrong = high_wrong + {3'd0, wrong[n + 8]};
    end
  end

  assign errors_sum = {1'b0, errors} + {13'd0, low_errors} + {13'd0, high_errors};
  assign clean      = wrong == 16'd0 && data != 16'd0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history     <= 7'd0;
      low_errors  <= 4'd0;
      high_errors <= 4'd0;
      word_counts <= 1'b0;
      good_words  <= 5'd0;
      bad_words   <= 3'd0;
      locked      <= 1'b0;
      errors      <= 16'd0;
    end else begin
      history     <= data[15:9];
      low_errors  <= low_wrong;
      high_errors <= high_wrong;
      word_counts <= locked && !clear;

      // Lock after LOCK_WORDS clean words, unlock after UNLOCK_WORDS bad ones
      if (clean) begin
        bad_words <= 3'd0;
        if (good_words == 5'(LOCK_WORDS - 1))
          locked <= 1'b1;
        else
          good_words <= good_words + 5'd1;
      end else begin
        good_words <= 5'd0;
        if (bad_words == 3'(UNLOCK_WORDS - 1))
          locked <= 1'b0;
        else
          bad_words <= bad_words + 3'd1;
      end

      if (clear)
        errors <= 16'd0;
      else if (word_counts)
        errors <= errors_sum[16] ? 16'hffff : errors_sum[15:0];
    end
  end

endmodule
