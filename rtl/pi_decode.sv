// -----------------------------------------------------------------------------
// pi_decode.sv    Interpolator code to retimed sign and thermometer lines
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The same table as model/tabrec/pi_code.py code_lines. The thermometer is
// reflected in odd quadrants, and each sign bit changes at the code where its
// input carries no weight, so one code step moves one line.
module pi_decode (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  code,
  output logic        signi,
  output logic        signq,
  output logic [15:0] therm
);

  logic [1:0]  quadrant;
  logic [3:0]  step;
  logic [4:0]  count;
  logic [15:0] lines;

  assign quadrant = code[5:4];
  assign step     = code[3:0];
  assign count    = quadrant[0] ? 5'd16 - {1'b0, step} : {1'b0, step};

  // therm[s - 1] drives segment s
  always_comb
    for (int s = 0; s < 16; s++)
      lines[s] = count > 5'(s);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      signi <= 1'b1;
      signq <= 1'b1;
      therm <= 16'd0;
    end else begin
      signi <= !(quadrant == 2'd1 || quadrant == 2'd2);
      signq <= !quadrant[1];
      therm <= lines;
    end
  end

endmodule
