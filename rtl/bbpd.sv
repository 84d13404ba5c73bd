// -----------------------------------------------------------------------------
// bbpd.sv    Bang-bang early and late votes of one word
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// edges[k] lies between data[k] and data[k + 1]. edges[15] lies between this
// word's last bit and the next word's first, so that pair is voted one word
// later from the bits kept here.
module bbpd (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] data,
  input  logic [15:0] edges,
  output logic [4:0]  early,
  output logic [4:0]  late
);

  logic        data_last;
  logic        edge_last;
  logic [16:0] bits;
  logic [15:0] samples;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      data_last <= 1'b0;
      edge_last <= 1'b0;
    end else begin
      data_last <= data[15];
      edge_last <= edges[15];
    end

  // Position 0 is the pair across the word boundary
  assign bits    = {data, data_last};
  assign samples = {edges[14:0], edge_last};

  always_comb begin
    early = 5'd0;
    late  = 5'd0;
    for (int k = 0; k < 16; k++) begin
      if (bits[k] != bits[k + 1]) begin
        if (samples[k] == bits[k]) early = early + 5'd1;
        else                       late  = late  + 5'd1;
      end
    end
  end

endmodule
