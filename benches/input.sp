Chala input: gain and upper band edge of the input cell in the chain
* The input cell's configuration lists that cell alone, so the other cells
* come from their schematics here, wired by the top cell with its estimated
* wire loads. The offset loop stays closed on the cell's outputs.
.include cells/chala_bias.spice
.include cells/chala_input.spice
.include cells/chala_stage1.spice
.include cells/chala_stage2.spice
.include cells/chala_dcoc.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vsource_p src_p 0 dc 0 ac 0.5
Vsource_n src_n 0 dc 0 ac -0.5

.control
save vdd#branch inp inn xdut.in_outp xdut.in_outn
op
let idd_ua = -i(vdd)*1e6
if idd_ua < 10
  echo "dead bias: $&idd_ua uA from the supply"
  quit
end

* from the cell's own input pins, after the source resistors
ac dec 50 10k 100meg
let input = db((v(xdut.in_outp) - v(xdut.in_outn))/(v(inp) - v(inn)))
meas ac input_gain_db find input at=450k
let input_relative = input - input_gain_db
meas ac input_edge when input_relative=-3 fall=last
let input_fh_mhz = input_edge/1e6
echo "input_fh_mhz = $&input_fh_mhz"
.endc
.end
