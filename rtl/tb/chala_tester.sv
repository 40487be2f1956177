`timescale 1ns/1ps
// Production tester of the gain trim: tone source, I/Q amplitude, comparison handshake
module chala_tester #(
    parameter real    TARGET_DB          = 30.2,
    parameter real    TONE_VPP           = 2e-3,
    parameter real    FREQ_HZ            = 450e3,
    parameter real    SETTLE_US          = 5.0,
    parameter integer MEASURE_PERIODS    = 4,
    parameter integer SAMPLES_PER_PERIOD = 100,
    // A gain less than TIE_DB above the target counts as equal to it. The model's gain at
    // one code still moves by up to 0.005 dB with the code measured before it, and that
    // must not turn a tie into a high answer.
    parameter real    TIE_DB             = 0.01,
    // chala_trim needs cmp_valid high, then low, for at least 6 clocks each
    parameter integer HOLD_CYCLES        = 8,
    parameter integer GAP_CYCLES         = 8,
    parameter integer SEED               = 1
) (
    input  logic         clk,
    input  logic         busy,
    input  logic         done,
    input  logic   [3:0] trim,
    input  real          vout,
    output real          vin,
    output logic         cmp_valid,
    output logic         cmp_high,
    output real          gain_db,
    output integer       comparisons
);

  localparam real PI        = 3.141592653589793;
  localparam real PERIOD_NS = 1e9 / FREQ_HZ;
  localparam real AMPLITUDE = TONE_VPP / 2.0;

  // settings a bench may change between searches
  real    target_db   = TARGET_DB;
  integer hold_cycles = HOLD_CYCLES;
  logic   unaligned   = 1'b0;
  logic   glitches    = 1'b0;

  event        tick;
  integer      phase;
  longint      sample;
  int unsigned random_state = SEED;

  initial begin
    cmp_valid   = 1'b0;
    cmp_high    = 1'b0;
    gain_db     = 0.0;
    comparisons = 0;
  end

  // tone source
  // Samples sit on an exact grid of the tone period, so a measurement over whole
  // periods sees the same phases every time.
  initial begin
    sample = 0;
    forever begin
      phase = int'(sample % SAMPLES_PER_PERIOD);
      vin   = AMPLITUDE * $sin(2.0 * PI * phase / SAMPLES_PER_PERIOD);
      ->tick;
      sample = sample + 1;
      #(sample * PERIOD_NS / SAMPLES_PER_PERIOD - $realtime);
    end
  end

  task automatic draw(input integer span, output integer value);
    random_state = random_state * 32'd1664525 + 32'd1013904223;
    value = int'((random_state >> 8) % span);
  endtask

  // amplitude at the present code
  // The settling starts again whenever trim moves, so a code changed by a restart or
  // a reset is never measured on the old code's output.
  task automatic measure(input logic while_busy, output real amplitude, output logic finished);
    logic [3:0] code;
    real        settled_at, in_phase, quadrature;
    integer     count;
    finished = 1'b0;
    amplitude = 0.0;
    while (!finished && (!while_busy || busy)) begin
      code       = trim;
      settled_at = $realtime + SETTLE_US * 1000.0;
      while (trim === code && (!while_busy || busy) && !($realtime >= settled_at && phase == 0))
        @tick;

      in_phase   = 0.0;
      quadrature = 0.0;
      count      = 0;
      while (trim === code && (!while_busy || busy) && count < MEASURE_PERIODS * SAMPLES_PER_PERIOD) begin
        in_phase   = in_phase + vout * $sin(2.0 * PI * phase / SAMPLES_PER_PERIOD);
        quadrature = quadrature + vout * $cos(2.0 * PI * phase / SAMPLES_PER_PERIOD);
        count      = count + 1;
        @tick;
      end

      if (count == MEASURE_PERIODS * SAMPLES_PER_PERIOD) begin
        amplitude = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / count;
        gain_db   = 20.0 * $log10(amplitude / AMPLITUDE);
        finished  = 1'b1;
      end
    end
  endtask

  task automatic measure_gain(output real result_db);
    real  amplitude;
    logic finished;
    measure(1'b0, amplitude, finished);
    result_db = gain_db;
  endtask

  // short pulses between comparisons
  task automatic glitch_pulses;
    integer wait_cycles, offset, width;
    repeat (2) begin
      draw(5, wait_cycles);
      draw(95000, offset);
      draw(90000, width);
      repeat (3 + wait_cycles) @(posedge clk);
      #(1.0 + offset / 1000.0);
      cmp_valid = 1'b1;
      #(4.0 + width / 1000.0);
      cmp_valid = 1'b0;
    end
  endtask

  // bounce within one clock period
  task automatic bounce(input logic level);
    integer width;
    repeat (2) begin
      draw(15000, width);
      cmp_valid = level;
      #(5.0 + width / 1000.0);
      cmp_valid = !level;
      #(5.0 + width / 1000.0);
    end
    cmp_valid = level;
  endtask

  task automatic answer(input logic high);
    integer offset;
    comparisons = comparisons + 1;
    if (unaligned || glitches) begin
      draw(90000, offset);
      @(posedge clk);
      #(1.0 + offset / 1000.0);
      cmp_high = high;
      #5.0;
      if (glitches) bounce(1'b1);
      else cmp_valid = 1'b1;
      repeat (hold_cycles) @(posedge clk);
      draw(98000, offset);
      #(1.0 + offset / 1000.0);
      if (glitches) bounce(1'b0);
      else cmp_valid = 1'b0;
    end else begin
      @(posedge clk);
      cmp_high <= high;
      @(posedge clk);
      cmp_valid <= 1'b1;
      repeat (hold_cycles) @(posedge clk);
      cmp_valid <= 1'b0;
    end
    repeat (GAP_CYCLES) @(posedge clk);
  endtask

  // search
  // The tester answers while busy is high and done low, so a reset that drops busy
  // ends the measurement in progress.
  initial begin
    real  amplitude, limit;
    logic finished;
    forever begin
      wait (busy && !done);
      while (busy && !done) begin
        measure(1'b1, amplitude, finished);
        if (finished) begin
          limit = AMPLITUDE * 10.0 ** ((target_db + TIE_DB) / 20.0);
          answer(amplitude > limit);
          if (glitches && busy) glitch_pulses();
        end
      end
    end
  end

endmodule
