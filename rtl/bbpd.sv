// -----------------------------------------------------------------------------
// bbpd.sv    Bang-bang early and late votes of one word
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// edges[k] lies between data[k] and data[k + 1]. edges[15] lies between this
// word's last bit and the next word's first, so that pair is voted one word
// later from the bits kept here. The vote is registered, so the filter starts
// its word from a flop (design review T1).
module bbpd (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] data,
  input  logic [15:0] edges,
  output logic        vote_up,
  output logic        vote_down
);

  logic        data_last;
  logic        edge_last;
  logic [16:0] bits;
  logic [15:0] samples;
  logic [15:0] transition;
  logic [15:0] is_early;
  logic [15:0] is_late;
  logic [4:0]  early;
  logic [4:0]  late;

  // Position 0 is the pair across the word boundary
  assign bits    = {data, data_last};
  assign samples = {edges[14:0], edge_last};

  assign transition = bits[15:0] ^ bits[16:1];
  assign is_early   = transition & ~(samples ^ bits[15:0]);
  assign is_late    = transition &  (samples ^ bits[15:0]);

  // Counts as one sum each, so synthesis builds an adder tree
  always_comb begin
    early = 5'd0;
    late  = 5'd0;
    for (int k = 0; k < 16; k++) begin
      early = early + 5'(is_early[k]);
      late  = late  + 5'(is_late[k]);
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      data_last <= 1'b0;
      edge_last <= 1'b0;
      vote_up   <= 1'b0;
      vote_down <= 1'b0;
    end else begin
      data_last <= data[15];
      edge_last <= edges[15];
      vote_up   <= early > late;
      vote_down <= early < late;
    end

endmodule
