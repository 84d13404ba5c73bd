// -----------------------------------------------------------------------------
// slicer_cal.sv    Successive-approximation search of one comparator trim
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The search runs on u = T + 32 from u = 0 and tries u + 32, 16, ... 1. A
// trial keeps its code while the ones counted stay at or below half of the
// decisions. SETTLE_WORDS covers the words between a trim change and the
// first decision made with it, and the lane's logic sets it for its capture path.
//
// The bits and then their ones are registered before they count, so a trial
// settles PIPELINE_WORDS longer here and counts the same words of `bits`.
// The count runs down from half the decisions, and the last word is judged
// against what is left, so no compare follows the accumulate. A search takes
// 6 x (window + SETTLE_WORDS + PIPELINE_WORDS) words.
module slicer_cal #(
  parameter int SETTLE_WORDS = 1
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic [7:0]        bits,
  input  logic [11:0]       window,
  output logic signed [5:0] trim,
  output logic              busy,
  output logic              done,
  output logic              fail
);

  localparam logic [1:0]  IDLE           = 2'd0;
  localparam logic [1:0]  SETTLE         = 2'd1;
  localparam logic [1:0]  COUNT          = 2'd2;
  localparam int          PIPELINE_WORDS = 2;
  localparam logic [11:0] SETTLE_LAST    = 12'(SETTLE_WORDS + PIPELINE_WORDS - 1);

  logic [1:0]         state;
  logic [5:0]         accepted;
  logic [5:0]         step;
  logic [11:0]        words_left;
  logic [7:0]         bits_taken;
  logic [3:0]         word_ones;
  logic signed [15:0] room;

  logic [11:0]        window_used;
  logic [11:0]        window_last;
  logic [3:0]         bits_ones;
  logic               trial_kept;
  logic [5:0]         trial;
  logic [5:0]         kept;
  logic [5:0]         next_step;
  logic [5:0]         next_trial;

  // A zero window counts one word
  assign window_used = (window == 12'd0) ? 12'd1 : window;
  assign window_last = window_used - 12'd1;

  always_comb begin
    bits_ones = 4'd0;
    for (int n = 0; n < 8; n++)
      bits_ones = bits_ones + {3'd0, bits_taken[n]};
  end

  // room holds half the decisions less the ones counted before this word
  assign trial_kept = !room[15] && (room[14:4] != 11'd0 || room[3:0] >= word_ones);

  // Every set bit of accepted lies above step, so u + step is u | step
  assign trial      = accepted | step;
  assign kept       = trial_kept ? trial : accepted;
  assign next_step  = step >> 1;
  assign next_trial = kept | next_step;

  // ---------------------------------------------------------------------------
  // Bits and their ones
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bits_taken <= 8'd0;
      word_ones  <= 4'd0;
    end else begin
      bits_taken <= bits;
      word_ones  <= bits_ones;
    end

  // ---------------------------------------------------------------------------
  // Search
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      accepted   <= 6'd0;
      step       <= 6'd0;
      words_left <= 12'd0;
      room       <= 16'sd0;
      trim       <= 6'sd0;
      busy       <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else if (start) begin
      state      <= SETTLE;
      accepted   <= 6'd0;
      step       <= 6'b100000;
      words_left <= SETTLE_LAST;
      room       <= 16'sd0;
      trim       <= 6'sd0;
      busy       <= 1'b1;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          if (words_left == 12'd0) begin
            state      <= COUNT;
            words_left <= window_last;
            room       <= $signed({2'b00, window_used, 2'b00});
          end else begin
            words_left <= words_left - 12'd1;
          end
        end

        COUNT: begin
          if (words_left == 12'd0) begin
            accepted <= kept;
            if (step == 6'd1) begin
              state <= IDLE;
              trim  <= $signed({~kept[5], kept[4:0]});
              busy  <= 1'b0;
              done  <= 1'b1;
              fail  <= (kept == 6'd0) || (kept == 6'd63);
            end else begin
              state      <= SETTLE;
              step       <= next_step;
              words_left <= SETTLE_LAST;
              trim       <= $signed({~next_trial[5], next_trial[4:0]});
            end
          end else begin
            words_left <= words_left - 12'd1;
            room       <= room - $signed({12'd0, word_ones});
          end
        end

        default: ;
      endcase
    end
  end

endmodule
