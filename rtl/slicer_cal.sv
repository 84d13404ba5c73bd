// -----------------------------------------------------------------------------
// slicer_cal.sv    Successive-approximation search of one comparator trim
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The search runs on u = T + 32 from u = 0 and tries u + 32, 16, ... 1. A
// trial keeps its code while the ones counted stay at or below half of the
// decisions. SETTLE_WORDS covers the words between a trim change and the
// first decision made with it, and the lane's logic sets it for its capture path.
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

  localparam logic [1:0] IDLE   = 2'd0;
  localparam logic [1:0] SETTLE = 2'd1;
  localparam logic [1:0] COUNT  = 2'd2;

  logic [1:0]  state;
  logic [5:0]  accepted;
  logic [5:0]  step;
  logic [11:0] words;
  logic [14:0] ones;

  logic [11:0] window_used;
  logic [3:0]  word_ones;
  logic [14:0] ones_total;
  logic [5:0]  trial;
  logic [5:0]  kept;
  logic [5:0]  next_step;
  logic [5:0]  next_trial;

  // A zero window counts one word
  assign window_used = (window == 12'd0) ? 12'd1 : window;

  always_comb begin
    word_ones = 4'd0;
    for (int n = 0; n < 8; n++)
      word_ones = word_ones + {3'd0, bits[n]};
  end

  // Every set bit of accepted lies above step, so u + step is u | step
  assign ones_total = ones + {11'd0, word_ones};
  assign trial      = accepted | step;
  assign kept       = (ones_total <= {1'b0, window_used, 2'b00}) ? trial : accepted;
  assign next_step  = step >> 1;
  assign next_trial = kept | next_step;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      accepted <= 6'd0;
      step     <= 6'd0;
      words    <= 12'd0;
      ones     <= 15'd0;
      trim     <= 6'sd0;
      busy     <= 1'b0;
      done     <= 1'b0;
      fail     <= 1'b0;
    end else if (start) begin
      state    <= SETTLE;
      accepted <= 6'd0;
      step     <= 6'b100000;
      words    <= 12'd0;
      ones     <= 15'd0;
      trim     <= 6'sd0;
      busy     <= 1'b1;
      done     <= 1'b0;
      fail     <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          if (words == 12'(SETTLE_WORDS - 1)) begin
            words <= 12'd0;
            state <= COUNT;
          end else begin
            words <= words + 12'd1;
          end
        end

        COUNT: begin
          if (words == window_used - 12'd1) begin
            accepted <= kept;
            words    <= 12'd0;
            ones     <= 15'd0;
            if (step == 6'd1) begin
              state <= IDLE;
              trim  <= $signed({~kept[5], kept[4:0]});
              busy  <= 1'b0;
              done  <= 1'b1;
              fail  <= (kept == 6'd0) || (kept == 6'd63);
            end else begin
              state <= SETTLE;
              step  <= next_step;
              trim  <= $signed({~next_trial[5], next_trial[4:0]});
            end
          end else begin
            words <= words + 12'd1;
            ones  <= ones_total;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
