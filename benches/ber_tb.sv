`timescale 1ns/1ps

// Chala bit-error bench: PRBS-9 Manchester at 500 kb/s with input noise
module ber_tb;
  parameter real STEP_NS = 2.0;
  parameter real BIT_NS = 2000.0;
  parameter real EDGE_NS = 50.0;
  parameter real LEAD_IN_NS = 300.0e3;
  parameter integer SKIP_BITS = 64;
  parameter real THRESHOLD_V = 0.050;
  parameter real HOLD_THRESHOLD_V = 0.0;
  parameter real NOISE_LOW_HZ = 10.0e3;
  parameter real NOISE_HIGH_HZ = 2.0e6;

  // The decisions trail the input's half-bit centres by the chain's delay
  // near the threshold, so that they fall on the output's. Limiting adds
  // about 50 ns to it.
  parameter real DELAY_NS = 150.0;

  // defaults, each overridden by its plusarg
  parameter real AMPLITUDE_MVPP = 40.0;
  parameter integer BITS = 1000;
  parameter real INPUT_NOISE_UVRMS = 90.0;
  parameter integer SEED = 1;

  localparam real PI = 3.141592653589793;
  localparam real HALF_NS = BIT_NS / 2.0;
  localparam real LOW_DECAY = $exp(-2.0 * PI * NOISE_LOW_HZ * STEP_NS * 1.0e-9);
  localparam real HIGH_DECAY = $exp(-2.0 * PI * NOISE_HIGH_HZ * STEP_NS * 1.0e-9);

  real vin = 0.0, vout;
  logic [3:0] trim = 4'd8;

  chala_model #(
    .STEP_NS(STEP_NS),
`include "model_parameters.svh"
  ) model (.vin(vin), .trim(trim), .vout(vout));

  // PRBS-9, x^9 + x^5 + 1
  function automatic logic [8:0] prbs(input logic [8:0] state);
    prbs = {state[7:0], state[8] ^ state[4]};
  endfunction

  // Two slicers read the same output. The first needs THRESHOLD_V either
  // way and counts anything inside as an error. The second decides on the
  // sign beyond HOLD_THRESHOLD_V and otherwise holds its last decision.
  function automatic integer slice(input real v);
    if (v >= THRESHOLD_V) slice = 1;
    else if (v <= -THRESHOLD_V) slice = -1;
    else slice = 0;
  endfunction

  function automatic integer hold_slice(input real v, input integer last);
    if (v > HOLD_THRESHOLD_V) hold_slice = 1;
    else if (v < -HOLD_THRESHOLD_V) hold_slice = -1;
    else hold_slice = last;
  endfunction

  real amplitude_mvpp = AMPLITUDE_MVPP, noise_uvrms = INPUT_NOISE_UVRMS;
  integer bits = BITS, seed = SEED;

  logic [8:0] sent_state = 9'h1ff, checked_state = 9'h1ff;
  logic sent, expected;
  real sigma, noise, level, from, target, t, into, next_decision;
  real band_low, band_high, band_squares, bandwidth, noise_bandwidth;
  integer total, steps, half, current_half, decisions, first, second, counted, errors, samples;
  integer held, held_first, held_errors;

  initial begin
    void'($value$plusargs("amplitude_mvpp=%f", amplitude_mvpp));
    void'($value$plusargs("bits=%d", bits));
    void'($value$plusargs("input_noise_uvrms=%f", noise_uvrms));
    void'($value$plusargs("seed=%d", seed));
    if (bits < 1 || noise_uvrms < 0.0) $fatal(1, "ber: bits = %0d, input_noise_uvrms = %g",
                                               bits, noise_uvrms);

    // per-sample sigma
    // A held Gaussian sequence with sigma per step has a one-sided density
    // of 2*sigma^2*STEP far below the sample rate. We give it the flat
    // density that puts the circuit's rms into the band, and leave the
    // shaping to the model's own high-pass and poles.
    bandwidth = NOISE_HIGH_HZ - NOISE_LOW_HZ;
    sigma = noise_uvrms * 1.0e-6 / $sqrt(2.0 * STEP_NS * 1.0e-9 * bandwidth);

    // The noise as drawn is measured through a first-order low-pass and
    // high-pass at the band edges, and scaled from their noise bandwidth
    // back to the band's width.
    noise_bandwidth = PI * NOISE_HIGH_HZ * NOISE_HIGH_HZ / (2.0 * (NOISE_LOW_HZ + NOISE_HIGH_HZ));
    band_low = 0.0;
    band_high = 0.0;
    band_squares = 0.0;
    samples = 0;

    total = SKIP_BITS + bits;
    current_half = -1;
    decisions = 0;
    counted = 0;
    errors = 0;
    held = 0;
    held_errors = 0;
    from = 0.0;
    target = 0.0;
    level = 0.0;
    next_decision = LEAD_IN_NS + HALF_NS / 2.0 + DELAY_NS;

    // half a step off the model's updates
    #(STEP_NS / 2.0);
    steps = 0;

    while (decisions < 2 * total) begin
      t = steps * STEP_NS;

      // half-bit decision
      if (t >= next_decision) begin
        held = hold_slice(vout, held);
        if (decisions % 2 == 0) begin
          first = slice(vout);
          held_first = held;
        end else begin
          second = slice(vout);
          checked_state = prbs(checked_state);
          expected = checked_state[0];
          if (decisions / 2 >= SKIP_BITS) begin
            counted = counted + 1;
            if (first != (expected ? 1 : -1) || second != -first) errors = errors + 1;
            if (held_first != (expected ? 1 : -1) || held != -held_first)
              held_errors = held_errors + 1;
          end
        end
        decisions = decisions + 1;
        next_decision = next_decision + HALF_NS;
      end

      // Manchester source, a one high then low
      if (t >= LEAD_IN_NS) begin
        half = $rtoi((t - LEAD_IN_NS) / HALF_NS);
        if (half != current_half) begin
          current_half = half;
          from = target;
          if (half >= 2 * total) target = 0.0;
          else if (half % 2 == 0) begin
            sent_state = prbs(sent_state);
            sent = sent_state[0];
            target = (sent ? 0.5 : -0.5) * amplitude_mvpp * 1.0e-3;
          end
          else target = -target;
        end
        into = t - LEAD_IN_NS - half * HALF_NS;
        level = into >= EDGE_NS ? target : from + (target - from) * into / EDGE_NS;
      end

      // input noise
      noise = sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
      band_high = noise + (band_high - noise) * HIGH_DECAY;
      band_low = band_high + (band_low - band_high) * LOW_DECAY;
      if (t >= LEAD_IN_NS / 2.0) begin
        band_squares = band_squares + (band_high - band_low) ** 2;
        samples = samples + 1;
      end

      vin = level + noise;
      #(STEP_NS);
      steps = steps + 1;
    end

    $display("amplitude_mvpp = %g", amplitude_mvpp);
    $display("bits = %0d", counted);
    $display("errors = %0d", errors);
    $display("held_errors = %0d", held_errors);
    $display("input_noise_uvrms = %.3f",
             $sqrt(band_squares / samples * bandwidth / noise_bandwidth) * 1.0e6);
    $finish;
  end
endmodule
