// -----------------------------------------------------------------------------
// regs.sv    Register bus, status bits and comparator trims
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Read data follows the address one word clock later. Writing 1 to a sticky
// status bit clears it. A running trim search drives its own comparator
// before any override, so a search always measures the code it tries.
module regs (
  input  logic               clk,
  input  logic               rst_n,

  input  logic [4:0]         addr,
  input  logic               write,
  input  logic [15:0]        wdata,
  output logic [15:0]        rdata,

  output logic               restart,
  output logic               skip_cal,
  output logic               code_override,
  output logic               errors_clear,
  output logic [5:0]         code_set,
  output logic [3:0]         kp,
  output logic [3:0]         ki,
  output logic [15:0]        bias_words,
  output logic [15:0]        settle_timeout,
  output logic [11:0]        cal_window,
  output logic [15:0]        acquire_words,
  output logic [15:0]        lock_timeout,
  output logic [2:0]         retries,

  input  logic               cal_active,
  input  logic [1:0]         cal_index,
  input  logic               cal_load,
  input  logic [5:0]         cal_trim,
  output logic [3:0][5:0]    trims,

  input  logic               ready,
  input  logic               locked,
  input  logic               railed,
  input  logic               fault,
  input  logic               cal_busy,
  input  logic [3:0]         state,
  input  logic [2:0]         retry,
  input  logic               settle_timed_out,
  input  logic               cal_failed,
  input  logic               cal_timed_out,
  input  logic               lock_timed_out,
  input  logic               signal_lost,
  input  logic               lock_lost,
  input  logic               offset_railed,
  input  logic [5:0]         code,
  input  logic [15:0]        errors,
  input  logic signed [15:0] freq,
  input  logic [15:0]        phase
);

  localparam logic [4:0] CONTROL        = 5'h00;
  localparam logic [4:0] STATUS         = 5'h01;
  localparam logic [4:0] SEQUENCE       = 5'h02;
  localparam logic [4:0] TRIM_D0        = 5'h03;
  localparam logic [4:0] TRIM_E270      = 5'h06;
  localparam logic [4:0] PI_CODE        = 5'h07;
  localparam logic [4:0] GAINS          = 5'h08;
  localparam logic [4:0] BIAS_WAIT      = 5'h09;
  localparam logic [4:0] SETTLE_TIMEOUT = 5'h0a;
  localparam logic [4:0] CAL_WINDOW     = 5'h0b;
  localparam logic [4:0] ACQUIRE        = 5'h0c;
  localparam logic [4:0] LOCK_TIMEOUT   = 5'h0d;
  localparam logic [4:0] RETRIES        = 5'h0e;
  localparam logic [4:0] ERRORS         = 5'h0f;
  localparam logic [4:0] FREQ           = 5'h10;
  localparam logic [4:0] PHASE          = 5'h11;

  // Loop gains, clamped on write to the pairs of design review U9 and V1.
  // Steps over 1/16 LSB (KP < 4) or 2^-12 LSB (KI < 12) exceed the 1.2 LSB
  // dither budget. With 4 words of latency the loop needs KP <= KI - 6 for
  // its phase margin and KP + KI <= 18 to pull in from a cleared frequency
  // within 0.25 UI, and KI = 15, the integral path off, follows 100 ppm only
  // at KP = 4. A written KI below 12 reads 12, and a written KP outside the
  // pairs reads the nearest that the written KI admits, so (8, 14) reads (4, 14).
  localparam logic [3:0] KP_LOW         = 4'd4;
  localparam logic [3:0] KI_LOW         = 4'd12;

  logic             trim_override;
  logic [3:0][5:0]  trim_set;
  logic [3:0][5:0]  trim_cal;
  logic [10:0]      sticky;
  logic [10:0]      events;
  logic [15:0]      status;
  logic [15:0]      read_value;
  logic [1:0]       trim_index;
  logic [5:0]       trim_read;
  logic [15:0]      trim_word;
  logic [3:0]       ki_written;
  logic [3:0]       kp_high;
  logic [3:0]       kp_written;

  // Addresses 3 to 6 hold comparators 0 to 3
  assign trim_index = addr[1:0] + 2'd1;
  assign trim_read  = trims[trim_index];
  assign trim_word  = {{10{trim_read[5]}}, trim_read};

  // ---------------------------------------------------------------------------
  // Gain pair
  // ---------------------------------------------------------------------------

  assign ki_written = (wdata[7:4] < KI_LOW) ? KI_LOW : wdata[7:4];

  always_comb
    case (ki_written)
      4'd12:   kp_high = 4'd6;
      4'd13:   kp_high = 4'd5;
      default: kp_high = KP_LOW;
    endcase

  assign kp_written = (wdata[3:0] < KP_LOW)  ? KP_LOW  :
                      (wdata[3:0] > kp_high) ? kp_high : wdata[3:0];

  // ---------------------------------------------------------------------------
  // Writes
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      restart        <= 1'b0;
      skip_cal       <= 1'b0;
      trim_override  <= 1'b0;
      code_override  <= 1'b0;
      errors_clear   <= 1'b0;
      code_set       <= 6'd0;
      kp             <= KP_LOW;
      ki             <= KI_LOW;
      bias_words     <= 16'd128;
      settle_timeout <= 16'd8192;
      cal_window     <= 12'd32;
      acquire_words  <= 16'd512;
      lock_timeout   <= 16'd1024;
      retries        <= 3'd2;
      trim_set       <= '0;
    end else begin
      restart      <= 1'b0;
      errors_clear <= 1'b0;
      if (write) begin
        case (addr)
          CONTROL: begin
            restart       <= wdata[0];
            skip_cal      <= wdata[1];
            trim_override <= wdata[2];
            code_override <= wdata[3];
            errors_clear  <= wdata[4];
          end
          PI_CODE:        code_set       <= wdata[5:0];
          GAINS: begin
            kp <= kp_written;
            ki <= ki_written;
          end
          BIAS_WAIT:      bias_words     <= wdata;
          SETTLE_TIMEOUT: settle_timeout <= wdata;
          CAL_WINDOW:     cal_window     <= wdata[11:0];
          ACQUIRE:        acquire_words  <= wdata;
          LOCK_TIMEOUT:   lock_timeout   <= wdata;
          RETRIES:        retries        <= wdata[2:0];
          default:
            if (addr >= TRIM_D0 && addr <= TRIM_E270)
              trim_set[trim_index] <= wdata[5:0];
        endcase
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Trims
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim_cal <= '0;
      trims    <= '0;
    end else begin
      if (cal_load)
        trim_cal[cal_index] <= cal_trim;
      for (int n = 0; n < 4; n++) begin
        if (cal_active && cal_index == 2'(n)) trims[n] <= cal_trim;
        else if (trim_override)               trims[n] <= trim_set[n];
        else                                  trims[n] <= trim_cal[n];
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Status
  // ---------------------------------------------------------------------------

  // Sticky bits 15 and 13:4 of STATUS, where 13:10 name the comparator that failed
  assign events = {offset_railed,
                   cal_failed && cal_index == 2'd3, cal_failed && cal_index == 2'd2,
                   cal_failed && cal_index == 2'd1, cal_failed && cal_index == 2'd0,
                   lock_lost, lock_timed_out, cal_timed_out, cal_failed,
                   settle_timed_out, signal_lost};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      sticky <= 11'd0;
    else if (write && addr == STATUS)
      sticky <= (sticky & ~{wdata[15], wdata[13:4]}) | events;
    else
      sticky <= sticky | events;
  end

  assign status = {sticky[10], cal_busy, sticky[9:0], fault, railed, locked, ready};

  // ---------------------------------------------------------------------------
  // Reads
  // ---------------------------------------------------------------------------

  always_comb begin
    case (addr)
      CONTROL:        read_value = {11'd0, 1'b0, code_override, trim_override, skip_cal, 1'b0};
      STATUS:         read_value = status;
      SEQUENCE:       read_value = {9'd0, retry, state};
      PI_CODE:        read_value = {10'd0, code};
      GAINS:          read_value = {8'd0, ki, kp};
      BIAS_WAIT:      read_value = bias_words;
      SETTLE_TIMEOUT: read_value = settle_timeout;
      CAL_WINDOW:     read_value = {4'd0, cal_window};
      ACQUIRE:        read_value = acquire_words;
      LOCK_TIMEOUT:   read_value = lock_timeout;
      RETRIES:        read_value = {13'd0, retries};
      ERRORS:         read_value = errors;
      FREQ:           read_value = freq;
      PHASE:          read_value = phase;
      default:
        if (addr >= TRIM_D0 && addr <= TRIM_E270)
          read_value = trim_word;
        else
          read_value = 16'd0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rdata <= 16'd0;
    else        rdata <= read_value;

endmodule
