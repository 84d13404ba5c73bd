// -----------------------------------------------------------------------------
// deser.sv    250 MHz capture and 2:1 to the word clock
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Bit 0 of each word is its oldest decision. A toggle on clk125, seen on the
// falling edge of clk250, marks the clk250 edge half way between two word
// clock edges, and only that edge loads the word, so clk125 takes it with
// 4 ns either side whichever clock edge comes first. The mark is carried to
// the rising edge and decoded one clk250 cycle ahead into the load flop, so
// the 32 loading flops get a whole cycle from it. toggle_seen into
// toggle_last is the one half-cycle path on clk250 (design review T2).
module deser (
  input  logic        clk250,
  input  logic        rst250_n,
  input  logic        clk125,
  input  logic        rst125_n,
  input  logic [7:0]  d,
  input  logic [7:0]  e,
  output logic [15:0] data,
  output logic [15:0] edges
);

  logic        toggle;
  logic        toggle_seen;
  logic        toggle_last;
  logic        toggle_before;
  logic        load;
  logic [7:0]  d_last;
  logic [7:0]  e_last;
  logic [15:0] data_fast;
  logic [15:0] edges_fast;

  // Word clock toggle
  always_ff @(posedge clk125 or negedge rst125_n)
    if (!rst125_n) toggle <= 1'b0;
    else           toggle <= ~toggle;

  always_ff @(negedge clk250 or negedge rst250_n)
    if (!rst250_n) toggle_seen <= 1'b0;
    else           toggle_seen <= toggle;

  // Load mark, one clk250 cycle ahead of its edge
  always_ff @(posedge clk250 or negedge rst250_n)
    if (!rst250_n) begin
      toggle_last   <= 1'b0;
      toggle_before <= 1'b0;
      load          <= 1'b0;
    end else begin
      toggle_last   <= toggle_seen;
      toggle_before <= toggle_last;
      load          <= toggle_last != toggle_before;
    end

  // Capture and pairing
  always_ff @(posedge clk250 or negedge rst250_n) begin
    if (!rst250_n) begin
      d_last     <= 8'd0;
      e_last     <= 8'd0;
      data_fast  <= 16'd0;
      edges_fast <= 16'd0;
    end else begin
      d_last <= d;
      e_last <= e;
      if (load) begin
        data_fast  <= {d, d_last};
        edges_fast <= {e, e_last};
      end
    end
  end

  // Word clock register
  always_ff @(posedge clk125 or negedge rst125_n) begin
    if (!rst125_n) begin
      data  <= 16'd0;
      edges <= 16'd0;
    end else begin
      data  <= data_fast;
      edges <= edges_fast;
    end
  end

endmodule
