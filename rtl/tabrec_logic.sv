// -----------------------------------------------------------------------------
// tabrec_logic.sv    Tabrec lane logic
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tabrec_logic (
  input  logic        clk250,
  input  logic        clk125,
  input  logic        rst_n,

  input  logic [7:0]  d,
  input  logic [7:0]  e,
  input  logic        railed,
  output logic [15:0] word,

  output logic        pi_signi,
  output logic        pi_signq,
  output logic [15:0] pi_therm,
  output logic [5:0]  trim_d0,
  output logic [5:0]  trim_e90,
  output logic [5:0]  trim_d180,
  output logic [5:0]  trim_e270,
  output logic        la_en,
  output logic        dcoc_hold,
  output logic        cal,
  output logic        calb,
  output logic        ready,

  input  logic [4:0]  reg_addr,
  input  logic        reg_write,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata
);

  // Words from a trim change to the first word decided with it: one to the
  // trim output, one in the plant's demultiplexer, one in deser, and one spare
  localparam int CAL_SETTLE_WORDS = 4;

  logic [1:0]         rst250_sync;
  logic [1:0]         rst125_sync;
  logic [1:0]         railed_sync;
  logic               rst250_n;
  logic               rst125_n;
  logic               railed_word;

  logic [15:0]        edges;
  logic               vote_up;
  logic               vote_down;
  logic [15:0]        phase_read;
  logic signed [15:0] freq;
  logic [5:0]         code;
  logic               code_up;
  logic               code_down;
  logic               locked;
  logic [15:0]        errors;

  logic               restart;
  logic               skip_cal;
  logic               code_override;
  logic               errors_clear;
  logic [5:0]         code_set;
  logic [3:0]         kp;
  logic [3:0]         ki;
  logic [15:0]        bias_words;
  logic [15:0]        settle_timeout;
  logic [11:0]        cal_window;
  logic [15:0]        acquire_words;
  logic [15:0]        lock_timeout;
  logic [2:0]         retries;

  logic [3:0]         state;
  logic [2:0]         retry;
  logic               cal_start;
  logic               cal_active;
  logic [1:0]         cal_index;
  logic               cal_load;
  logic               cdr_enable;
  logic               cdr_clear;
  logic               fault;
  logic               settle_timed_out;
  logic               cal_failed;
  logic               cal_timed_out;
  logic               lock_timed_out;
  logic               signal_lost;
  logic               lock_lost;
  logic               offset_railed;

  logic [7:0]         cal_bits;
  logic signed [5:0]  cal_trim;
  logic               cal_busy;
  logic               cal_done;
  logic               cal_fail;
  logic [3:0][5:0]    trims;

  // ---------------------------------------------------------------------------
  // Resets and the railed flag
  // ---------------------------------------------------------------------------

  // Asynchronous assertion, release on the second edge of each clock
  always_ff @(posedge clk250 or negedge rst_n)
    if (!rst_n) rst250_sync <= 2'b00;
    else        rst250_sync <= {rst250_sync[0], 1'b1};

  always_ff @(posedge clk125 or negedge rst_n)
    if (!rst_n) rst125_sync <= 2'b00;
    else        rst125_sync <= {rst125_sync[0], 1'b1};

  assign rst250_n = rst250_sync[1];
  assign rst125_n = rst125_sync[1];

  // railed comes from the analog offset loop, so it reads as railed until synchronised
  always_ff @(posedge clk125 or negedge rst125_n)
    if (!rst125_n) railed_sync <= 2'b11;
    else           railed_sync <= {railed_sync[0], railed};

  assign railed_word = railed_sync[1];

  // ---------------------------------------------------------------------------
  // Data path and clock recovery
  // ---------------------------------------------------------------------------

  deser deser (
    .clk250   (clk250),
    .rst250_n (rst250_n),
    .clk125   (clk125),
    .rst125_n (rst125_n),
    .d        (d),
    .e        (e),
    .data     (word),
    .edges    (edges)
  );

  bbpd bbpd (
    .clk       (clk125),
    .rst_n     (rst125_n),
    .data      (word),
    .edges     (edges),
    .vote_up   (vote_up),
    .vote_down (vote_down)
  );

  cdr_filter cdr_filter (
    .clk           (clk125),
    .rst_n         (rst125_n),
    .enable        (cdr_enable),
    .clear         (cdr_clear),
    .vote_up       (vote_up),
    .vote_down     (vote_down),
    .kp            (kp),
    .ki            (ki),
    .override      (code_override),
    .override_code (code_set),
    .phase_read    (phase_read),
    .freq          (freq),
    .code          (code),
    .code_up       (code_up),
    .code_down     (code_down)
  );

  // Lines change with the code, from a register beside nothing else
  pi_decode pi_decode (
    .clk       (clk125),
    .rst_n     (rst125_n),
    .code      (code),
    .code_up   (code_up),
    .code_down (code_down),
    .signi     (pi_signi),
    .signq     (pi_signq),
    .therm     (pi_therm)
  );

  prbs7_check prbs7_check (
    .clk    (clk125),
    .rst_n  (rst125_n),
    .data   (word),
    .clear  (errors_clear),
    .locked (locked),
    .errors (errors)
  );

  // ---------------------------------------------------------------------------
  // Calibration
  // ---------------------------------------------------------------------------

  // D0 and D180 make the even and odd data bits, E90 and E270 the edge bits
  always_comb begin
    for (int n = 0; n < 8; n++) begin
      case (cal_index)
        2'd0:    cal_bits[n] = word[2 * n];
        2'd1:    cal_bits[n] = edges[2 * n];
        2'd2:    cal_bits[n] = word[2 * n + 1];
        default: cal_bits[n] = edges[2 * n + 1];
      endcase
    end
  end

  slicer_cal #(
    .SETTLE_WORDS (CAL_SETTLE_WORDS)
  ) slicer_cal (
    .clk    (clk125),
    .rst_n  (rst125_n),
    .start  (cal_start),
    .bits   (cal_bits),
    .window (cal_window),
    .trim   (cal_trim),
    .busy   (cal_busy),
    .done   (cal_done),
    .fail   (cal_fail)
  );

  // ---------------------------------------------------------------------------
  // Sequence and registers
  // ---------------------------------------------------------------------------

  sequencer sequencer (
    .clk              (clk125),
    .rst_n            (rst125_n),
    .restart          (restart),
    .skip_cal         (skip_cal),
    .railed           (railed_word),
    .locked           (locked),
    .cal_done         (cal_done),
    .cal_fail         (cal_fail),
    .bias_words       (bias_words),
    .settle_timeout   (settle_timeout),
    .cal_window       (cal_window),
    .acquire_words    (acquire_words),
    .lock_timeout     (lock_timeout),
    .retries          (retries),
    .state            (state),
    .retry            (retry),
    .la_en            (la_en),
    .dcoc_hold        (dcoc_hold),
    .cal              (cal),
    .calb             (calb),
    .cal_start        (cal_start),
    .cal_active       (cal_active),
    .cal_index        (cal_index),
    .cal_load         (cal_load),
    .cdr_enable       (cdr_enable),
    .cdr_clear        (cdr_clear),
    .ready            (ready),
    .fault            (fault),
    .settle_timed_out (settle_timed_out),
    .cal_failed       (cal_failed),
    .cal_timed_out    (cal_timed_out),
    .lock_timed_out   (lock_timed_out),
    .signal_lost      (signal_lost),
    .lock_lost        (lock_lost),
    .offset_railed    (offset_railed)
  );

  regs regs (
    .clk              (clk125),
    .rst_n            (rst125_n),
    .addr             (reg_addr),
    .write            (reg_write),
    .wdata            (reg_wdata),
    .rdata            (reg_rdata),
    .restart          (restart),
    .skip_cal         (skip_cal),
    .code_override    (code_override),
    .errors_clear     (errors_clear),
    .code_set         (code_set),
    .kp               (kp),
    .ki               (ki),
    .bias_words       (bias_words),
    .settle_timeout   (settle_timeout),
    .cal_window       (cal_window),
    .acquire_words    (acquire_words),
    .lock_timeout     (lock_timeout),
    .retries          (retries),
    .cal_active       (cal_active),
    .cal_index        (cal_index),
    .cal_load         (cal_load),
    .cal_trim         (cal_trim),
    .trims            (trims),
    .ready            (ready),
    .locked           (locked),
    .railed           (railed_word),
    .fault            (fault),
    .cal_busy         (cal_busy),
    .state            (state),
    .retry            (retry),
    .settle_timed_out (settle_timed_out),
    .cal_failed       (cal_failed),
    .cal_timed_out    (cal_timed_out),
    .lock_timed_out   (lock_timed_out),
    .signal_lost      (signal_lost),
    .lock_lost        (lock_lost),
    .offset_railed    (offset_railed),
    .code             (code),
    .errors           (errors),
    .freq             (freq),
    .phase            (phase_read)
  );

  assign trim_d0   = trims[0];
  assign trim_e90  = trims[1];
  assign trim_d180 = trims[2];
  assign trim_e270 = trims[3];

endmodule
