`timescale 1ns/1ps

// Chala model bench: midband gain, upper band edge and limited swing
module model_tb;
  parameter real STEP_NS = 0.5;
  parameter real SMALL_V = 0.2e-3;
  parameter real LARGE_V = 0.4;
  parameter real MIDBAND_HZ = 450.0e3;

  localparam real PI = 3.141592653589793;

  real vin = 0.0, vout;
  logic [3:0] trim = 4'd8;

  chala_model #(
    .STEP_NS(STEP_NS),
`include "model_parameters.svh"
  ) model (.vin(vin), .trim(trim), .vout(vout));

  real amplitude, peak;

  // Drive a tone of vpp for settle_ns, then demodulate an integer number
  // of periods. Samples fall half a step away from the model's updates.
  task automatic tone(input real hz, input real vpp, input real settle_ns, input integer periods);
    real t, phase, in_phase, quadrature;
    integer count, samples, settle_steps, index;
    settle_steps = $rtoi(settle_ns / STEP_NS);
    samples = $rtoi(periods * 1.0e9 / hz / STEP_NS + 0.5);
    in_phase = 0.0;
    quadrature = 0.0;
    peak = 0.0;
    t = 0.0;
    for (index = 0; index < settle_steps + samples; index = index + 1) begin
      phase = 2.0 * PI * hz * t * 1.0e-9;
      vin = vpp / 2.0 * $sin(phase);
      #(STEP_NS);
      t = t + STEP_NS;
      if (index >= settle_steps) begin
        in_phase = in_phase + vout * $sin(phase);
        quadrature = quadrature + vout * $cos(phase);
        if (vout > peak) peak = vout;
        if (-vout > peak) peak = -vout;
      end
    end
    amplitude = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / samples;
  endtask

  real midband, relative, low_hz, high_hz, middle_hz, hz;
  integer iteration;

  initial begin
    #(STEP_NS / 2.0);

    // midband gain
    tone(MIDBAND_HZ, SMALL_V, 60000.0, 20);
    midband = amplitude / (SMALL_V / 2.0);
    $display("gain_db = %.6f", 20.0 * $log10(midband));

    // gain where no block fit was taken
    tone(150.0e3, SMALL_V, 60000.0, 10);
    $display("gain_150k_db = %.6f", 20.0 * $log10(amplitude / (SMALL_V / 2.0)));
    tone(1.5e6, SMALL_V, 10000.0, 20);
    $display("gain_1500k_db = %.6f", 20.0 * $log10(amplitude / (SMALL_V / 2.0)));

    // upper -3 dB edge, the last fall through it going up from 1 MHz
    hz = 1.0e6;
    low_hz = 0.0;
    while (low_hz == 0.0 && hz < 100.0e6) begin
      tone(hz, SMALL_V, 4000.0, 8 + $rtoi(hz / 1.0e6));
      relative = amplitude / (SMALL_V / 2.0) / midband;
      if (relative < 0.7071067811865476) begin
        low_hz = hz / 1.1;
        high_hz = hz;
      end
      hz = hz * 1.1;
    end
    if (low_hz == 0.0) begin
      $display("model: no upper band edge below 100 MHz");
      $fatal(1);
    end
    for (iteration = 0; iteration < 10; iteration = iteration + 1) begin
      middle_hz = $sqrt(low_hz * high_hz);
      tone(middle_hz, SMALL_V, 4000.0, 8 + $rtoi(middle_hz / 1.0e6));
      relative = amplitude / (SMALL_V / 2.0) / midband;
      if (relative < 0.7071067811865476) high_hz = middle_hz;
      else low_hz = middle_hz;
    end
    $display("fh_mhz = %.6f", $sqrt(low_hz * high_hz) / 1.0e6);

    // limited swing, peak of the output differential
    tone(MIDBAND_HZ, LARGE_V, 40000.0, 10);
    $display("swing_mv = %.6f", peak * 1.0e3);
    $finish;
  end
endmodule
