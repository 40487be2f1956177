// Successive-approximation search of the 4-bit gain trim, clocked by the production tester's
// 10 MHz clk. Reset leaves trim at 4'b1000 with busy and done low, and a rising start (also while
// busy, which restarts the search) sets trim to 4'b1000 and raises busy. For each bit from the MSB
// the tester answers with one cmp_valid pulse and we clear the bit when cmp_high is 1, so the search
// ends on the highest code whose amplitude is at or below the target, and then raises done.
// cmp_valid passes a two-flop synchroniser and a two-sample filter, so it must stay high for at
// least 6 clk periods with cmp_high steady and then low for at least 6, and a pulse or gap narrower
// than one period is never taken.

module chala_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp_valid,
    input  logic       cmp_high,
    output logic [3:0] trim,
    output logic       busy,
    output logic       done
);

  logic       start_meta, start_sync, start_seen;
  logic       valid_meta, valid_sync, valid_seen, valid_level;
  logic [3:0] trial_bit;
  logic       start_edge, compare;

  // synchronisers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_meta <= 1'b0;
      start_sync <= 1'b0;
      start_seen <= 1'b0;
      valid_meta <= 1'b0;
      valid_sync <= 1'b0;
      valid_seen <= 1'b0;
    end else begin
      start_meta <= start;
      start_sync <= start_meta;
      start_seen <= start_sync;
      valid_meta <= cmp_valid;
      valid_sync <= valid_meta;
      valid_seen <= valid_sync;
    end
  end

  // cmp_valid filter
  // The level changes only after two equal synchronised samples, so a pulse or a gap
  // narrower than one clock period never makes an edge of its own.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      valid_level <= 1'b0;
    else if (valid_sync == valid_seen)
      valid_level <= valid_sync;
  end

  assign start_edge = start_sync && !start_seen;
  assign compare    = busy && valid_sync && valid_seen && !valid_level;

  // search
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim      <= 4'b1000;
      trial_bit <= 4'b0000;
      busy      <= 1'b0;
      done      <= 1'b0;
    end else if (start_edge) begin
      trim      <= 4'b1000;
      trial_bit <= 4'b1000;
      busy      <= 1'b1;
      done      <= 1'b0;
    end else if (compare) begin
      trim      <= (trim & ~(cmp_high ? trial_bit : 4'b0000)) | (trial_bit >> 1);
      trial_bit <= trial_bit >> 1;
      if (trial_bit[0]) begin
        busy <= 1'b0;
        done <= 1'b1;
      end
    end
  end

endmodule
