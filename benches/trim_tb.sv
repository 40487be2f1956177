`timescale 1ns/1ps

// Chala trim bench: the search against the model, as on the tester
module trim_tb;
  parameter real STEP_NS = 0.5;
  parameter real TARGET_DB = 30.2;

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic cmp_valid, cmp_high, busy, done;
  logic [3:0] trim;
  real vin, vout, gain_db, final_db;
  integer comparisons;

  always #50 clk = !clk;

  chala_model #(
    .STEP_NS(STEP_NS),
`include "model_parameters.svh"
  ) model (.vin(vin), .trim(trim), .vout(vout));

  chala_tester #(.TARGET_DB(TARGET_DB)) tester (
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
    $finish;
  end

  // four comparisons take well under a millisecond of tester time
  initial begin
    #1000000;
    $display("trim: no result after 1 ms");
    $fatal(1);
  end
endmodule
