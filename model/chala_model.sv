`timescale 1ns/1ps

// Chala real-number model, differential signals in volts.
// Each cell is a pair into a resistive load with one RC pole. Its output
// drive is I*R*tanh(gm*v/I), written as swing*tanh(gain*v/swing) with
// swing = I*R and gain = gm*R. The state advances every STEP_NS with the
// exact step response of each pole for a drive held over the step. Cells
// along the path see their driver's new value; each loop's return is one
// step old. Halving the 0.5 ns step moved the upper band edge by 0.2 % and
// the midband gain by 0.002 dB (ff_cold block run).
module chala_model #(
  parameter real STEP_NS = 0.5,

  // defaults are the design's own figures; benches override them
  parameter real HP_GAIN = 0.98,
  parameter real HP_POLE_HZ = 16.0e3,

  parameter real IN_GAIN = 2.03,
  parameter real IN_ALPHA = 0.9,
  parameter real IN_TAIL_BASE = 0.686,
  parameter real IN_TAIL_LEG0 = 0.039,
  parameter real IN_TAIL_LEG1 = 0.078,
  parameter real IN_TAIL_LEG2 = 0.157,
  parameter real IN_TAIL_LEG3 = 0.314,
  parameter real IN_POLE_HZ = 3.4e6,
  parameter real IN_SWING = 0.168,

  parameter real OFFSET_GAIN = 1.0,
  parameter real OFFSET_SWING = 0.094,
  parameter real OFFSET_LP_GAIN = 1.0,
  parameter real OFFSET_LP_HZ = 1.7e3,
  parameter real OFFSET_LP_EXCESS_HZ = 5.0e6,
  parameter real OFFSET_FEED_HZ = 5.6e6,

  parameter real S1_GAIN1 = 2.2,
  parameter real S1_GAIN2 = 2.2,
  parameter real S1_GAIN3 = 2.2,
  parameter real S1_POLE1_HZ = 4.0e6,
  parameter real S1_POLE2_HZ = 4.0e6,
  parameter real S1_POLE3_HZ = 4.0e6,
  parameter real S1_SWING1 = 0.183,
  parameter real S1_SWING2 = 0.183,
  parameter real S1_SWING3 = 0.183,
  parameter real S1_FB_GAIN = 0.29,
  parameter real S1_FB_SWING = 0.024,

  parameter real S2_GAIN1 = 2.12,
  parameter real S2_GAIN2 = 2.12,
  parameter real S2_GAIN3 = 2.12,
  parameter real S2_POLE1_HZ = 8.0e6,
  parameter real S2_POLE2_HZ = 8.0e6,
  parameter real S2_POLE3_HZ = 8.0e6,
  parameter real S2_SWING1 = 0.176,
  parameter real S2_SWING2 = 0.176,
  parameter real S2_SWING3 = 0.176,
  parameter real S2_FB_GAIN = 0.31,
  parameter real S2_FB_SWING = 0.026
) (
  input  real        vin,
  input  logic [3:0] trim,
  output real        vout
);

  localparam real PI = 3.141592653589793;
  localparam real STEP_S = STEP_NS * 1.0e-9;

  // pair into its load
  function automatic real pair(input real v, input real gain, input real swing);
    pair = swing * $tanh(gain * v / swing);
  endfunction

  // one RC pole over one step
  function automatic real pole(input real node, input real drive, input real hz);
    pole = drive + (node - drive) * $exp(-2.0 * PI * hz * STEP_S);
  endfunction

  // constant-gm bias
  // Every tail mirrors the multiplier's unit, and every gm*R is a ratio of
  // res_high_po resistors, so gains and swings come from the block runs at
  // each corner. The trim legs scale only the input cell's tail, and each
  // leg's weight is measured, in units of code 8's tail.
  function automatic real input_tail(input logic [3:0] code);
    input_tail = IN_TAIL_BASE + (code[0] ? IN_TAIL_LEG0 : 0.0) + (code[1] ? IN_TAIL_LEG1 : 0.0)
                 + (code[2] ? IN_TAIL_LEG2 : 0.0) + (code[3] ? IN_TAIL_LEG3 : 0.0);
  endfunction

  real input_gain, input_swing;
  logic [3:0] applied_trim = 4'bxxxx;

  task automatic apply_trim;
    applied_trim = trim;
    input_gain = IN_GAIN * (input_tail(trim) / input_tail(4'd8)) ** IN_ALPHA;
    input_swing = IN_SWING * input_tail(trim) / input_tail(4'd8);
  endtask

  // states
  real highpass_state = 0.0, gate = 0.0, input_out = 0.0, filter = 0.0;
  real offset_feed = 0.0, sensed = 0.0;
  real s1_node1 = 0.0, s1_node2 = 0.0, s1_out = 0.0;
  real s2_node1 = 0.0, s2_node2 = 0.0, s2_out = 0.0;

  initial vout = 0.0;

  // An unknown trim, as before the logic's reset, keeps the last known code
  // so that no state turns into nan.
  initial begin
    input_gain = IN_GAIN;
    input_swing = IN_SWING;
  end

  always #(STEP_NS) begin
    if (trim !== applied_trim && !$isunknown(trim)) apply_trim;

    // input high-pass
    highpass_state = pole(highpass_state, vin, HP_POLE_HZ);
    gate = HP_GAIN * (vin - highpass_state);

    // input cell, with the offset loop's current in its loads
    offset_feed = pole(offset_feed, pair(filter, OFFSET_GAIN, OFFSET_SWING), OFFSET_FEED_HZ);
    input_out = pole(input_out, pair(gate, input_gain, input_swing) - offset_feed, IN_POLE_HZ);

    // stage 1, fed back into its first load
    s1_node1 = pole(s1_node1, pair(input_out, S1_GAIN1, S1_SWING1)
                    - pair(s1_out, S1_FB_GAIN, S1_FB_SWING), S1_POLE1_HZ);
    s1_node2 = pole(s1_node2, pair(s1_node1, S1_GAIN2, S1_SWING2), S1_POLE2_HZ);
    s1_out = pole(s1_out, pair(s1_node2, S1_GAIN3, S1_SWING3), S1_POLE3_HZ);

    // stage 2
    s2_node1 = pole(s2_node1, pair(s1_out, S2_GAIN1, S2_SWING1)
                    - pair(s2_out, S2_FB_GAIN, S2_FB_SWING), S2_POLE1_HZ);
    s2_node2 = pole(s2_node2, pair(s2_node1, S2_GAIN2, S2_SWING2), S2_POLE2_HZ);
    s2_out = pole(s2_out, pair(s2_node2, S2_GAIN3, S2_SWING3), S2_POLE3_HZ);

    // offset loop low-pass, sensing the output
    sensed = pole(sensed, s2_out, OFFSET_LP_EXCESS_HZ);
    filter = pole(filter, OFFSET_LP_GAIN * sensed, OFFSET_LP_HZ);

    vout = s2_out;
  end

endmodule
