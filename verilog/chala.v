// Chala limiting amplifier, black box for a digital top that places the macro
(* blackbox *)
module chala (
`ifdef USE_POWER_PINS
  inout  wire       vdd,
  inout  wire       vss,
`endif
  input  wire       inp,
  input  wire       inn,
  output wire       outp,
  output wire       outn,
  input  wire       trim3,
  input  wire       trim2,
  input  wire       trim1,
  input  wire       trim0,
  input  wire       en
);
endmodule
