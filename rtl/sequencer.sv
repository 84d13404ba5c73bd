// -----------------------------------------------------------------------------
// sequencer.sv    Lane bring-up from reset to ready
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Every waiting state ends on its own time-out. A time-out raises an event
// for the status register and starts the stage again. With its retries used
// up, the sequencer halts in FAULT, or goes to LOS when the PRBS lock never
// came. Only a restart or a reset leaves FAULT. LOS keeps the CDR running and
// the PRBS checker watching, and a lock there goes to CHECK, so the lane
// returns to READY without a restart when the light comes back.
//
// SETTLE and CHECK need railed low for RAILED_LOW_WORDS words in a row. The
// flag comes from a slow analog detector through a synchroniser, so one low
// word on its edge proves nothing, and four words (32 ns) cost nothing
// beside the loop's microseconds. In READY railed must stay high for
// RAILED_HIGH_WORDS words (2 us) before the lane returns to SETTLE, so that
// a bright input at the top of the offset loop's range, whose flag chatters,
// keeps READY. A CHECK that times out with the lock held has waited on
// railed, and returns to SETTLE with the same event.
module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        skip_cal,
  input  logic        railed,
  input  logic        locked,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic [15:0] bias_words,
  input  logic [15:0] settle_timeout,
  input  logic [11:0] cal_window,
  input  logic [15:0] acquire_words,
  input  logic [15:0] lock_timeout,
  input  logic [2:0]  retries,
  output logic [3:0]  state,
  output logic [2:0]  retry,
  output logic        la_en,
  output logic        dcoc_hold,
  output logic        cal,
  output logic        calb,
  output logic        cal_start,
  output logic        cal_active,
  output logic [1:0]  cal_index,
  output logic        cal_load,
  output logic        cdr_enable,
  output logic        cdr_clear,
  output logic        ready,
  output logic        fault,
  output logic        settle_timed_out,
  output logic        cal_failed,
  output logic        cal_timed_out,
  output logic        lock_timed_out,
  output logic        signal_lost,
  output logic        lock_lost,
  output logic        offset_railed
);

  localparam logic [3:0] RESET     = 4'd0;
  localparam logic [3:0] BIAS      = 4'd1;
  localparam logic [3:0] SETTLE    = 4'd2;
  localparam logic [3:0] CAL_ENTER = 4'd3;
  localparam logic [3:0] CAL_START = 4'd4;
  localparam logic [3:0] CAL_RUN   = 4'd5;
  localparam logic [3:0] ACQUIRE   = 4'd6;
  localparam logic [3:0] CHECK     = 4'd7;
  localparam logic [3:0] READY     = 4'd8;
  localparam logic [3:0] FAULT     = 4'd9;
  localparam logic [3:0] LOS       = 4'd10;

  localparam logic [15:0] CAL_ENTER_WORDS   = 16'd8;
  localparam logic [2:0]  RAILED_LOW_WORDS  = 3'd4;
  localparam int          RAILED_HIGH_WORDS = 256;

  logic [15:0] timer;
  logic [15:0] cal_limit;
  logic [2:0]  railed_low;
  logic [7:0]  railed_high;
  logic        railed_settled;
  logic        railed_held;
  logic        pass_failed;

  logic [3:0]  state_next;
  logic [2:0]  retry_next;
  logic [1:0]  index_next;
  logic        pass_failed_next;
  logic        restart_timer;
  logic        clear_next;
  logic        cal_timeout;
  logic        cal_finished;
  logic        cal_bad;
  logic        calibrating;

  assign cal_timeout  = timer >= cal_limit;
  assign cal_finished = cal_done || cal_timeout;
  assign cal_bad      = cal_fail || cal_timeout;

  assign railed_settled = !railed && railed_low >= RAILED_LOW_WORDS - 3'd1;
  assign railed_held    = railed && railed_high == 8'(RAILED_HIGH_WORDS - 1);

  // ---------------------------------------------------------------------------
  // Next state
  // ---------------------------------------------------------------------------

  always_comb begin
    state_next       = state;
    retry_next       = retry;
    index_next       = cal_index;
    pass_failed_next = pass_failed;
    restart_timer    = 1'b0;
    clear_next       = 1'b0;
    settle_timed_out = 1'b0;
    cal_failed       = 1'b0;
    cal_timed_out    = 1'b0;
    lock_timed_out   = 1'b0;
    signal_lost      = 1'b0;
    lock_lost        = 1'b0;
    offset_railed    = 1'b0;
    cal_load         = 1'b0;

    case (state)
      RESET: begin
        state_next = BIAS;
        retry_next = 3'd0;
      end

      BIAS:
        if (timer >= bias_words) state_next = SETTLE;

      SETTLE:
        if (railed_settled) begin
          retry_next = 3'd0;
          if (skip_cal) begin
            state_next = ACQUIRE;
            clear_next = 1'b1;
          end else begin
            state_next       = CAL_ENTER;
            index_next       = 2'd0;
            pass_failed_next = 1'b0;
          end
        end else if (timer >= settle_timeout) begin
          settle_timed_out = 1'b1;
          if (retry < retries) begin
            retry_next    = retry + 3'd1;
            restart_timer = 1'b1;
          end else begin
            state_next = FAULT;
          end
        end

      CAL_ENTER:
        if (timer >= CAL_ENTER_WORDS) state_next = CAL_START;

      CAL_START:
        state_next = CAL_RUN;

      CAL_RUN:
        if (cal_finished) begin
          cal_load      = 1'b1;
          cal_failed    = cal_bad;
          cal_timed_out = cal_timeout;
          if (cal_index != 2'd3) begin
            state_next       = CAL_START;
            index_next       = cal_index + 2'd1;
            pass_failed_next = pass_failed || cal_bad;
          end else if (pass_failed || cal_bad) begin
            if (retry < retries) begin
              retry_next       = retry + 3'd1;
              state_next       = CAL_ENTER;
              index_next       = 2'd0;
              pass_failed_next = 1'b0;
            end else begin
              state_next = FAULT;
            end
          end else begin
            retry_next = 3'd0;
            state_next = ACQUIRE;
            clear_next = 1'b1;
          end
        end

      ACQUIRE:
        if (timer >= acquire_words) state_next = CHECK;

      CHECK:
        if (locked && railed_settled) begin
          retry_next = 3'd0;
          state_next = READY;
        end else if (locked && timer >= lock_timeout) begin
          offset_railed = 1'b1;
          retry_next    = 3'd0;
          state_next    = SETTLE;
        end else if (timer >= lock_timeout) begin
          lock_timed_out = 1'b1;
          if (retry < retries) begin
            retry_next = retry + 3'd1;
            state_next = ACQUIRE;
            clear_next = 1'b1;
          end else begin
            signal_lost = 1'b1;
            state_next  = LOS;
          end
        end

      READY:
        if (!locked) begin
          lock_lost  = 1'b1;
          state_next = ACQUIRE;
        end else if (railed_held) begin
          offset_railed = 1'b1;
          retry_next    = 3'd0;
          state_next    = SETTLE;
        end

      LOS:
        if (locked) state_next = CHECK;

      default: ;
    endcase

    if (restart) begin
      state_next    = RESET;
      restart_timer = 1'b1;
    end
  end

  assign calibrating = state_next == CAL_ENTER || state_next == CAL_START || state_next == CAL_RUN;

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= RESET;
      retry       <= 3'd0;
      timer       <= 16'd0;
      railed_low  <= 3'd0;
      railed_high <= 8'd0;
      pass_failed <= 1'b0;
      cal_index   <= 2'd0;
      cdr_clear   <= 1'b0;
      la_en       <= 1'b1;
      dcoc_hold   <= 1'b0;
      cal         <= 1'b0;
      calb        <= 1'b1;
      ready       <= 1'b0;
      cal_limit   <= 16'd64;
    end else begin
      state       <= state_next;
      retry       <= retry_next;
      cal_index   <= index_next;
      pass_failed <= pass_failed_next;

      if (state_next != state || restart_timer) timer <= 16'd0;
      else if (timer != 16'hffff)               timer <= timer + 16'd1;

      if (railed || (state != SETTLE && state != CHECK)) railed_low <= 3'd0;
      else if (railed_low != RAILED_LOW_WORDS)           railed_low <= railed_low + 3'd1;

      if (!railed || state != READY) railed_high <= 8'd0;
      else if (!railed_held)         railed_high <= railed_high + 8'd1;

      cdr_clear <= clear_next;

      // Lane controls
      la_en     <= !calibrating;
      dcoc_hold <= calibrating;
      cal       <= calibrating;
      calb      <= !calibrating;
      ready     <= state_next == READY;

      // A search takes 6 x (window + settle + 2) words. The limit follows a
      // write of the window one word later.
      cal_limit <= {1'b0, cal_window, 3'b000} + 16'd64;
    end
  end

  assign cal_start  = state == CAL_START;
  assign cal_active = state == CAL_RUN;
  assign cdr_enable = state == ACQUIRE || state == CHECK || state == READY || state == LOS;
  assign fault      = state == FAULT;

endmodule
