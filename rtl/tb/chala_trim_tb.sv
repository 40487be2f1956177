`timescale 1ns/1ps
// Self-checking testbench of the trim search with the production tester and the amplifier model
module chala_trim_tb;

  // The model steps at 2 ns instead of its own 0.5 ns to keep the bench near 20 s of
  // CPU. Its 450 kHz gains then move by under 0.01 dB, against 0.3 dB between codes.
  localparam real    MODEL_STEP_NS = 2.0;
  localparam integer SEARCH_CYCLES = 1500;
  localparam real    STOP_NS       = 5.0e6;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       cmp_valid, cmp_high, busy, done;
  logic [3:0] trim, model_trim;
  // The model sees code 8 until the first reset is released, and a forced code
  // while the bench measures its gain at every code.
  logic [3:0] forced_code = 4'b1000;
  logic       forced = 1'b1;
  real        vin, vout, gain_db;
  integer     comparisons;

  real    gain [0:15];
  integer failures = 0;
  integer unknown_outputs = 0;
  logic   watching = 1'b0;

  always #50 clk = !clk;

  chala_trim dut (
      .clk(clk), .rst_n(rst_n), .start(start), .cmp_valid(cmp_valid), .cmp_high(cmp_high),
      .trim(trim), .busy(busy), .done(done));

  assign model_trim = forced ? forced_code : trim;

  chala_tester tester (
      .clk(clk), .busy(busy), .done(done), .trim(model_trim), .vout(vout), .vin(vin),
      .cmp_valid(cmp_valid), .cmp_high(cmp_high), .gain_db(gain_db), .comparisons(comparisons));

  chala_model #(.STEP_NS(MODEL_STEP_NS)) model (.vin(vin), .trim(model_trim), .vout(vout));

  // unknown outputs, from the first reset on
  always @(negedge rst_n) watching <= 1'b1;

  always @(negedge clk) begin
    if (watching) begin
      if ((^trim) === 1'bx) unknown_outputs = unknown_outputs + 1;
      if ((^busy) === 1'bx) unknown_outputs = unknown_outputs + 1;
      if ((^done) === 1'bx) unknown_outputs = unknown_outputs + 1;
    end
  end

  // isolated cmp_valid samples
  // A high sample between two low ones can only come from a tester glitch, so this
  // count shows that the glitches reached a clock edge.
  logic [2:0] valid_samples = 3'b000;
  integer     glitches_sampled = 0;

  always @(posedge clk) begin
    valid_samples = {valid_samples[1:0], cmp_valid};
    if (valid_samples == 3'b010) glitches_sampled = glitches_sampled + 1;
  end

  // watchdog
  initial begin
    #(STOP_NS);
    $display("watchdog: the bench ran past %0.0f us", STOP_NS / 1000.0);
    $fatal(1);
  end

  task automatic report(input string name, input string expected, input string got, input logic pass);
    if (!pass) failures = failures + 1;
    $display("%-20s expected %-34s got %-34s %s", name, expected, got, pass ? "pass" : "miss");
  endtask

  task automatic check(input string name, input string expected, input string got);
    report(name, expected, got, expected == got);
  endtask

  function automatic string outcome(input integer code, input integer taken);
    return $sformatf("code %0d, %0d comparisons", code, taken);
  endfunction

  task automatic pulse_start;
    @(posedge clk);
    start <= 1'b1;
    repeat (2) @(posedge clk);
    start <= 1'b0;
  endtask

  task automatic pulse_reset;
    @(posedge clk);
    #23;
    rst_n = 1'b0;
    repeat (5) @(posedge clk);
    #31;
    rst_n = 1'b1;
    repeat (20) @(posedge clk);
  endtask

  // The result is "no done" when the search does not finish, and a reset then clears
  // the logic and the tester for the next case.
  task automatic wait_done(input integer first_count, output string result);
    integer cycles;
    cycles = 0;
    while (!(busy && !done) && cycles < 20) begin
      @(posedge clk);
      cycles = cycles + 1;
    end
    while (!done && cycles < SEARCH_CYCLES) begin
      @(posedge clk);
      cycles = cycles + 1;
    end
    if (done) begin
      result = outcome(trim, comparisons - first_count);
    end else begin
      result = $sformatf("no done, code %0d, %0d comparisons", trim, comparisons - first_count);
      pulse_reset();
    end
    while (cmp_valid) @(posedge clk);
    repeat (20) @(posedge clk);
  endtask

  // tester's comparisons, within the search limit
  task automatic wait_comparisons(input integer count);
    integer cycles;
    cycles = 0;
    while ((comparisons < count || cmp_valid) && cycles < SEARCH_CYCLES) begin
      @(posedge clk);
      cycles = cycles + 1;
    end
  endtask

  task automatic search(input real target, output string result);
    integer first_count;
    tester.target_db = target;
    first_count = comparisons;
    pulse_start();
    wait_done(first_count, result);
  endtask

  initial begin
    string  result, got;
    integer first_count, cycles, watched, rising;
    real    step, target;
    logic   held, busy_dropped;
    logic [3:0] final_code;

    // g: reset and idle outputs
    #20;
    rst_n = 1'b0;
    repeat (10) @(posedge clk);
    #17;
    rst_n = 1'b1;
    forced = 1'b0;
    got = "trim 1000, busy 0, done 0";
    repeat (200) begin
      @(negedge clk);
      if (trim !== 4'b1000 || busy !== 1'b0 || done !== 1'b0)
        got = $sformatf("trim %b, busy %b, done %b", trim, busy, done);
    end
    check("g_reset_idle", "trim 1000, busy 0, done 0", got);

    // model gain at every code, by the tester's own measurement
    forced = 1'b1;
    for (int code = 0; code < 16; code++) begin
      forced_code = code[3:0];
      tester.measure_gain(gain[code]);
      $display("gain at code %2d: %.4f dB", code, gain[code]);
    end
    forced = 1'b0;

    rising = -1;
    for (int code = 15; code > 0; code--)
      if (gain[code] <= gain[code - 1]) rising = code;
    got = "rising";
    if (rising >= 0) got = $sformatf("falls at code %0d", rising);
    check("a_gains_rising", "rising", got);

    // a: every code as the answer
    for (int code = 0; code < 16; code++) begin
      step   = code < 15 ? gain[code + 1] - gain[code] : gain[15] - gain[14];
      target = gain[code] + 0.25 * step;
      search(target, result);
      check($sformatf("a_code_%02d", code), outcome(code, 4), result);
    end

    final_code = trim;
    held = 1'b1;
    repeat (200) begin
      @(negedge clk);
      if (trim !== final_code || done !== 1'b1 || busy !== 1'b0) held = 1'b0;
    end
    got = $sformatf("code %0d, done held", final_code);
    if (!held) got = $sformatf("code %0d, changed", trim);
    check("a_result_held", "code 15, done held", got);

    search(gain[0] - 0.25 * (gain[1] - gain[0]), result);
    check("a_below_code_0", outcome(0, 4), result);

    // b: ties between and at the codes
    search(0.5 * (gain[7] + gain[8]), result);
    check("b_midway_7_8", outcome(7, 4), result);

    search(gain[8], result);
    check("b_equal_code_8", outcome(8, 4), result);

    // c: cmp_valid held for 50 clocks
    tester.hold_cycles = 50;
    search(0.5 * (gain[9] + gain[10]), result);
    check("c_long_valid", outcome(9, 4), result);
    tester.hold_cycles = 8;

    // d: unaligned edges, then glitches and bounce
    tester.unaligned = 1'b1;
    search(0.5 * (gain[10] + gain[11]), result);
    check("d_unaligned", outcome(10, 4), result);

    tester.glitches = 1'b1;
    glitches_sampled = 0;
    search(0.5 * (gain[5] + gain[6]), result);
    check("d_glitches", outcome(5, 4), result);
    report("d_glitches_sampled", "at least 1", $sformatf("%0d", glitches_sampled), glitches_sampled > 0);
    tester.unaligned = 1'b0;
    tester.glitches  = 1'b0;

    // e: start again during the third measurement
    tester.target_db = 0.5 * (gain[3] + gain[4]);
    first_count = comparisons;
    pulse_start();
    wait_comparisons(first_count + 2);
    #2000;
    pulse_start();
    busy_dropped = 1'b0;
    got = "trim 1000, busy held";
    fork
      begin
        cycles = 0;
        while (trim !== 4'b1000 && cycles < 10) begin
          @(negedge clk);
          cycles = cycles + 1;
        end
        if (trim !== 4'b1000) got = $sformatf("trim %b", trim);
        wait_done(first_count, result);
      end
      begin
        watched = 0;
        while (!done && watched < SEARCH_CYCLES) begin
          @(negedge clk);
          if (!busy && !done) busy_dropped = 1'b1;
          watched = watched + 1;
        end
      end
    join
    if (busy_dropped) got = "busy dropped";
    check("e_restart_trim", "trim 1000, busy held", got);
    check("e_restart", outcome(3, 6), result);

    // f: reset during a search, then a whole search
    tester.target_db = 0.5 * (gain[12] + gain[13]);
    pulse_start();
    first_count = comparisons;
    wait_comparisons(first_count + 1);
    #2000;
    @(posedge clk);
    #37;
    rst_n = 1'b0;
    #1;
    got = $sformatf("trim %b, busy %b, done %b", trim, busy, done);
    repeat (5) @(posedge clk);
    #29;
    rst_n = 1'b1;
    repeat (20) @(posedge clk);
    check("f_reset_outputs", "trim 1000, busy 0, done 0", got);

    search(0.5 * (gain[12] + gain[13]), result);
    check("f_after_reset", outcome(12, 4), result);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
