// -----------------------------------------------------------------------------
// pi_decode.sv    Interpolator code to retimed sign and thermometer lines
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The same table as model/tabrec/pi_code.py code_lines. The thermometer is
// reflected in odd quadrants, and each sign bit changes at the code where its
// input carries no weight, so one code step moves one line. The lines of the
// codes either side of the present one are decoded while the loop adds, and
// the step chooses among them, so the lines load with the code's own edge.
module pi_decode (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  code,
  input  logic        code_up,
  input  logic        code_down,
  output logic        signi,
  output logic        signq,
  output logic [15:0] therm
);

  logic [17:0] lines_down;
  logic [17:0] lines_hold;
  logic [17:0] lines_up;
  logic [17:0] lines;

  // Sign bits and segments of one code
  function automatic logic [17:0] decode(input logic [5:0] value);
    logic [1:0] quadrant;
    logic [4:0] count;
    quadrant = value[5:4];
    count    = quadrant[0] ? 5'd16 - {1'b0, value[3:0]} : {1'b0, value[3:0]};
    decode[17] = !(quadrant == 2'd1 || quadrant == 2'd2);
    decode[16] = !quadrant[1];
    // therm[s - 1] drives segment s
    for (int s = 0; s < 16; s++)
      decode[s] = count > 5'(s);
  endfunction

  assign lines_down = decode(code - 6'd1);
  assign lines_hold = decode(code);
  assign lines_up   = decode(code + 6'd1);
  // One code step moves one line, so a step flips one bit of the present lines
  assign lines      = lines_hold ^ ({18{code_up}} & (lines_up ^ lines_hold))
                                 ^ ({18{code_down}} & (lines_down ^ lines_hold));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      signi <= 1'b1;
      signq <= 1'b1;
      therm <= 16'd0;
    end else begin
      signi <= lines[17];
      signq <= lines[16];
      therm <= lines[15:0];
    end
  end

endmodule
