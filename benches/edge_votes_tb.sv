// -----------------------------------------------------------------------------
// edge_votes_tb.sv    Lane segment words through the phase detector
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Each line of +words is {data, edges} of one 16-bit word, bit 0 oldest. The
// first word only loads the detector's last bit, so its votes are not counted.
// The counts are read inside bbpd, ahead of its registered vote.
module edge_votes_tb;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic [15:0] data  = '0;
  logic [15:0] edges = '0;
  logic        vote_up;
  logic        vote_down;

  logic [31:0] words [0:1023];
  integer      count;
  integer      n;
  integer      total_early;
  integer      total_late;
  string       path;

  bbpd detector (.clk(clk), .rst_n(rst_n), .data(data), .edges(edges),
                 .vote_up(vote_up), .vote_down(vote_down));

  initial begin
    if (!$value$plusargs("words=%s", path)) $fatal(1, "no +words file");
    if (!$value$plusargs("count=%d", count) || count < 2 || count > 1024) $fatal(1, "+count must be 2 to 1024");
    for (n = 0; n < count; n++) words[n] = 'x;
    $readmemh(path, words, 0, count - 1);
    for (n = 0; n < count; n++)
      if ($isunknown(words[n])) $fatal(1, "word %0d missing from %s", n, path);

    total_early = 0;
    total_late  = 0;
    // A falling reset, so the detector's flops start known
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    for (n = 0; n < count; n++) begin
      {data, edges} = words[n];
      #1;
      if ($isunknown({detector.early, detector.late})) $fatal(1, "unknown vote at word %0d", n);
      if (n > 0) begin
        total_early += detector.early;
        total_late  += detector.late;
      end
      #1 clk = 1'b1;
      #2 clk = 1'b0;
    end

    $display("early = %0d", total_early);
    $display("late = %0d", total_late);
    $finish;
  end

endmodule
