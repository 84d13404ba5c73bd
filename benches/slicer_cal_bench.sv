// -----------------------------------------------------------------------------
// slicer_cal_bench.sv    slicer_cal between the slicer deck's bridges
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// One input and one output vector, as d_cosim expects. Its first node is the
// top bit of each, so the deck lists pins_in as clock, decision, search, hold,
// code[5:0] and pins_out as trim[5:0], busy, done, fail.
module slicer_cal_bench #(
  parameter logic [11:0] WINDOW = 12'd1
) (
  input  logic [9:0] pins_in,
  output logic [8:0] pins_out
);

  logic              clock;
  logic              decision;
  logic              search;
  logic              hold;
  logic signed [5:0] code;

  assign {clock, decision, search, hold, code} = pins_in;

  // ---------------------------------------------------------------------------
  // Word clock and decision words
  // ---------------------------------------------------------------------------
  // The flip-flop's output changes just after the comparator clock rises, so
  // take it on the falling edge. word_clock rises half a word after each word
  // is loaded.
  logic [2:0] phase = 3'd0;
  logic [7:0] shift = 8'd0;
  logic [7:0] bits  = 8'd0;
  logic       word_clock;

  always_ff @(negedge clock) begin
    phase <= phase + 3'd1;
    shift <= {decision, shift[7:1]};
    if (phase == 3'd7)
      bits <= {decision, shift[7:1]};
  end

  assign word_clock = phase[2];

  // ---------------------------------------------------------------------------
  // Reset and start
  // ---------------------------------------------------------------------------
  // Clear the search at 1 ps, so its trim is 0 from the start, and release it
  // on the first word. start is high from a rising search to the next word,
  // which saves a word in each search.
  logic rst_n;
  logic search_seen = 1'b0;
  logic start;

  initial begin
    rst_n = 1'b1;
    #0.001 rst_n = 1'b0;
  end

  always_ff @(posedge word_clock) begin
    rst_n       <= 1'b1;
    search_seen <= search;
  end

  assign start = search && !search_seen;

  // ---------------------------------------------------------------------------
  // Search and trim lines
  // ---------------------------------------------------------------------------
  logic signed [5:0] trim;
  logic              busy;
  logic              done;
  logic              fail;

  slicer_cal search_unit (
    .clk    (word_clock),
    .rst_n  (rst_n),
    .start  (start),
    .bits   (bits),
    .window (WINDOW),
    .trim   (trim),
    .busy   (busy),
    .done   (done),
    .fail   (fail)
  );

  // hold sets a code from the deck, for the measurements around the search
  assign pins_out = {hold ? code : trim, busy, done, fail};

endmodule
