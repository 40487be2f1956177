`timescale 1ns/1ps

// Chala trim bench: the search against the model, as on the tester
module trim_tb;
  parameter real STEP_NS = 0.5;
  parameter real TARGET_DB = 30.30;
  parameter real TIE_DB = 0.01;

  // a second model on a twentieth of the tone, for its small-signal gain
  parameter real SMALL_SHARE = 0.05;

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic cmp_valid, cmp_high, busy, done;
  logic [3:0] trim;
  real vin, vout, gain_db, final_db, small_vin, small_vout;
  integer comparisons;

  always #50 clk = !clk;

  chala_model #(
    .STEP_NS(STEP_NS),
`include "model_parameters.svh"
  ) model (.vin(vin), .trim(trim), .vout(vout));

  chala_model #(
    .STEP_NS(STEP_NS),
`include "model_parameters.svh"
  ) small_signal (.vin(small_vin), .trim(trim), .vout(small_vout));

  always @(vin) small_vin = SMALL_SHARE * vin;

  chala_tester #(.TARGET_DB(TARGET_DB), .TIE_DB(TIE_DB)) tester (
    .clk(clk), .busy(busy), .done(done), .trim(trim), .vout(vout), .vin(vin),
    .cmp_valid(cmp_valid), .cmp_high(cmp_high), .gain_db(gain_db), .comparisons(comparisons));

  chala_trim search (
    .clk(clk), .rst_n(rst_n), .start(start), .cmp_valid(cmp_valid), .cmp_high(cmp_high),
    .trim(trim), .busy(busy), .done(done));

  initial begin
    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    start = 1'b1;
    repeat (8) @(posedge clk);
    start = 1'b0;
    wait (done);
    $display("code = %0d", trim);
    $display("comparisons = %0d", comparisons);
    tester.measure_gain(final_db);
    $display("model_gain_db = %.6f", final_db);
    measure_small(final_db);
    $display("model_small_db = %.6f", final_db);
    $finish;
  end

  // the small model's gain over whole tone periods on the tester's grid
  task automatic measure_small(output real result_db);
    real in_phase, quadrature, angle;
    integer count;
    while (tester.phase != 0) @(tester.tick);
    in_phase = 0.0;
    quadrature = 0.0;
    for (count = 0; count < tester.MEASURE_PERIODS * tester.SAMPLES_PER_PERIOD; count = count + 1) begin
      angle = 2.0 * tester.PI * tester.phase / tester.SAMPLES_PER_PERIOD;
      in_phase = in_phase + small_vout * $sin(angle);
      quadrature = quadrature + small_vout * $cos(angle);
      @(tester.tick);
    end
    result_db = 20.0 * $log10(2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / count
                              / (SMALL_SHARE * tester.AMPLITUDE));
  endtask

  // four comparisons take well under a millisecond of tester time
  initial begin
    #1000000;
    $display("trim: no result after 1 ms");
    $fatal(1);
  end
endmodule
