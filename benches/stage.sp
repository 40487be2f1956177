Chala stages: closed-loop gain and upper band edge of each gain stage in the chain
* A stage's configuration lists that stage alone, so the other cells come
* from their schematics here. The top cell wires them with its estimated wire
* loads, as in the whole circuit, so each stage sees its real driver, its
* load's gates and the wiring between cells. Both stages' figures are
* printed, and each stage's configuration judges its own, with that stage
* extracted.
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
save vdd#branch xdut.in_outp xdut.in_outn xdut.s1_outp xdut.s1_outn outp outn
op
let idd_ua = -i(vdd)*1e6
if idd_ua < 10
  echo "dead bias: $&idd_ua uA from the supply"
  quit
end

* each stage's output over its own input
ac dec 50 10k 100meg
let stage1 = db((v(xdut.s1_outp) - v(xdut.s1_outn))/(v(xdut.in_outp) - v(xdut.in_outn)))
let stage2 = db((v(outp) - v(outn))/(v(xdut.s1_outp) - v(xdut.s1_outn)))
meas ac stage1_gain_db find stage1 at=450k
meas ac stage2_gain_db find stage2 at=450k
let stage1_relative = stage1 - stage1_gain_db
let stage2_relative = stage2 - stage2_gain_db
meas ac stage1_edge when stage1_relative=-3 fall=last
meas ac stage2_edge when stage2_relative=-3 fall=last
let stage1_fh_mhz = stage1_edge/1e6
let stage2_fh_mhz = stage2_edge/1e6
echo "stage1_fh_mhz = $&stage1_fh_mhz"
echo "stage2_fh_mhz = $&stage2_fh_mhz"
.endc
.end
