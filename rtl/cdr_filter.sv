// -----------------------------------------------------------------------------
// cdr_filter.sv    Second-order loop on the interpolator's phase accumulator
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Per word, with the vote v = sign(early - late):
//   freq  += v * 2^-KI          (LSB per word, 14 fractional bits)
//   phase += v * 2^-KP + freq   (6 integer and 14 fractional bits, mod 64)
// The code is the integer part of phase. A gain of 15 turns its path off.
// freq is held to 1/4 LSB a word (500 ppm), so with KP >= 1 the code moves
// at most one step a word. An override walks the code one step a word the
// short way round to its target, so the interpolator never jumps.
module cdr_filter (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               clear,
  input  logic [4:0]         early,
  input  logic [4:0]         late,
  input  logic [3:0]         kp,
  input  logic [3:0]         ki,
  input  logic               override,
  input  logic [5:0]         override_code,
  output logic [15:0]        phase_read,
  output logic signed [15:0] freq,
  output logic [5:0]         code,
  output logic [5:0]         code_next
);

  localparam int                 FRACTION   = 14;
  localparam logic signed [16:0] FREQ_LIMIT = 17'sd4095;
  localparam logic [19:0]        HALF_CODE  = 20'd1 << (FRACTION - 1);

  logic               vote_up;
  logic               vote_down;
  logic [19:0]        proportional;
  logic signed [16:0] integral;
  logic signed [16:0] freq_step;
  logic signed [16:0] freq_sum;
  logic signed [15:0] freq_next;
  logic [19:0]        freq_phase;
  logic [19:0]        phase;
  logic [19:0]        phase_next;
  logic [5:0]         distance;
  logic [5:0]         walk;

  assign vote_up   = early > late;
  assign vote_down = early < late;

  // Loop steps
  assign proportional = (kp > 4'd14) ? 20'd0 : 20'd1 << (5'd14 - {1'b0, kp});
  assign integral     = (ki > 4'd14) ? 17'sd0 : $signed(17'd1 << (5'd14 - {1'b0, ki}));

  // Frequency, held to FREQ_LIMIT
  assign freq_step  = vote_up ? integral : vote_down ? -integral : 17'sd0;
  assign freq_sum   = {freq[15], freq} + freq_step;
  assign freq_next  = (freq_sum >  FREQ_LIMIT) ?  FREQ_LIMIT[15:0] :
                      (freq_sum < -FREQ_LIMIT) ? -FREQ_LIMIT[15:0] : freq_sum[15:0];
  assign freq_phase = {{4{freq_next[15]}}, freq_next};

  // Override walk, the short way round
  assign distance = override_code - code;
  assign walk     = (distance == 6'd0) ? 6'd0 : distance[5] ? 6'h3f : 6'd1;

  always_comb begin
    phase_next = phase;
    if (override) begin
      phase_next = {code + walk, HALF_CODE[13:0]};
    end else if (enable) begin
      phase_next = phase + freq_phase;
      if (vote_up)   phase_next = phase_next + proportional;
      if (vote_down) phase_next = phase_next - proportional;
    end
  end

  assign code       = phase[19:14];
  assign code_next  = phase_next[19:14];
  assign phase_read = phase[19:4];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= HALF_CODE;
      freq  <= 16'sd0;
    end else begin
      phase <= phase_next;
      if (clear)
        freq <= 16'sd0;
      else if (enable && !override)
        freq <= freq_next;
    end
  end

endmodule
