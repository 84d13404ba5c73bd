// -----------------------------------------------------------------------------
// cdr_filter.sv    Second-order loop on the interpolator's phase accumulator
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Per word, with the vote v = sign(early - late) registered in bbpd:
//   phase += freq + v * 2^-KP   (6 integer and 14 fractional bits, mod 64)
//   freq  += v * 2^-KI          (LSB per word, 14 fractional bits)
// Both sums start from registers, and the phase takes the registered freq, so
// a vote reaches the phase through the integral path one word after its
// proportional step (design review T1). The code is the integer part of phase.
// regs holds KP and KI to the pairs from (4, 12) to (6, 12), (5, 13), (4, 14)
// and (4, 15), where KI = 15 turns the integral path off. freq is held to
// +-4095, just under 1/4 LSB a word (500 ppm), so with KP >= 4 the code
// moves at most one step a word, and code_up and code_down tell the
// interpolator's decoder which way. An override walks the code one step a
// word the short way round to its target, so the interpolator never jumps.
module cdr_filter (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               clear,
  input  logic               vote_up,
  input  logic               vote_down,
  input  logic [3:0]         kp,
  input  logic [3:0]         ki,
  input  logic               override,
  input  logic [5:0]         override_code,
  output logic [15:0]        phase_read,
  output logic signed [15:0] freq,
  output logic [5:0]         code,
  output logic               code_up,
  output logic               code_down
);

  localparam int                 FRACTION   = 14;
  localparam logic signed [15:0] FREQ_LIMIT = 16'sd4095;
  localparam logic [13:0]        HALF_CODE  = 14'd1 << (FRACTION - 1);

  logic [19:0]        phase;
  logic [13:0]        proportional;
  logic signed [15:0] integral;
  logic [13:0]        phase_step;
  logic [11:0]        below;
  logic               pass_up;
  logic               pass_down;
  logic signed [15:0] freq_up;
  logic signed [15:0] freq_down;
  logic signed [15:0] freq_next;
  logic [15:0]        sum;
  logic [1:0]         move;
  logic [13:0]        fraction;
  logic [5:0]         distance;
  logic               walk_up;
  logic               walk_down;

  // ---------------------------------------------------------------------------
  // Loop steps
  // ---------------------------------------------------------------------------

  // Registered from the gains, so the vote only selects them
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      proportional <= 14'd0;
      integral     <= 16'sd0;
      below        <= 12'd0;
    end else begin
      proportional <= 14'd1 << (4'd14 - kp);
      integral     <= (ki > 4'd14) ? 16'sd0 : $signed(16'd1 << (4'd14 - ki));
      below        <= (ki > 4'd14) ? 12'd0 : (12'd1 << (4'd14 - ki)) - 12'd1;
    end

  // ---------------------------------------------------------------------------
  // Frequency, held to FREQ_LIMIT
  // ---------------------------------------------------------------------------

  // The step is one bit at most, so a step passes the limit only from the
  // top of the range, where every bit from the step's up is one. Going down,
  // a step from -4096 + step or below passes -4095, so the compare includes
  // the step itself (design review U11). Both sums come from registers, and
  // the vote chooses one.
  assign pass_up   = !freq[15] && freq[14:12] == 3'd0 && &(freq[11:0] | below) && integral != 16'sd0;
  assign pass_down =  freq[15] && freq[14:12] == 3'd7 && freq[11:0] <= integral[11:0] && integral != 16'sd0;
  assign freq_up   = pass_up   ?  FREQ_LIMIT : freq + integral;
  assign freq_down = pass_down ? -FREQ_LIMIT : freq - integral;
  assign freq_next = vote_up ? freq_up : vote_down ? freq_down : freq;

  // ---------------------------------------------------------------------------
  // Phase, one three-input add
  // ---------------------------------------------------------------------------

  // -P is ~P with a carry in, and the integer part of each negative operand is
  // -1, so the fraction's sum and its carries give the new code
  assign phase_step = vote_down ? ~proportional : vote_up ? proportional : 14'd0;
  assign sum        = {2'b00, phase[13:0]} + {2'b00, freq[13:0]} + {2'b00, phase_step}
                      + {15'd0, vote_down};
  assign fraction   = sum[13:0];

  assign move       = sum[15:14] - {1'b0, freq[15]} - {1'b0, vote_down};

  // Override walk, the short way round
  assign distance  = override_code - code;
  assign walk_up   = distance != 6'd0 && !distance[5];
  assign walk_down = distance[5];

  always_comb begin
    if (override) begin
      code_up   = walk_up;
      code_down = walk_down;
    end else begin
      code_up   = enable && move == 2'd1;
      code_down = enable && move == 2'd3;
    end
  end

  assign phase_read = phase[19:4];
  assign code       = phase[19:14];

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= {6'd0, HALF_CODE};
      freq  <= 16'sd0;
    end else begin
      phase[19:14] <= code_up ? code + 6'd1 : code_down ? code - 6'd1 : code;
      if (override)    phase[13:0] <= HALF_CODE;
      else if (enable) phase[13:0] <= fraction;
      if (clear)
        freq <= 16'sd0;
      else if (enable && !override)
        freq <= freq_next;
    end
  end

endmodule
