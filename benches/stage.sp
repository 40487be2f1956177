Chala stages: closed-loop gain and upper band edge of each gain stage in the chain
.include benches/drive.spice
.include cells/chala_bias.spice
.include cells/chala_input.spice
.include cells/chala_stage1.spice
.include cells/chala_stage2.spice
.include cells/chala_dcoc.spice

Vdd vdd 0 {vdd}
Vsource_p src_p 0 dc 0 ac 0.5
Vsource_n src_n 0 dc 0 ac -0.5

* The stages sit between their real neighbours, wired as in the top cell, so
* each sees its driver's output resistance and DC level and its load's gates.
* Both stages' figures are printed, and each stage's configuration judges its
* own, with that stage extracted and the rest schematic.
Xbias vdd 0 vbn vbc vcmi chala_bias
Xinput vdd 0 inp inn in_outp in_outn vbn vbc vcmi trim3 trim2 trim1 trim0 chala_input
Xstage1 vdd 0 in_outp in_outn s1_outp s1_outn s1_outp s1_outn vbn vbc chala_stage1
Xstage2 vdd 0 s1_outp s1_outn outp outn outp outn vbn vbc chala_stage2
Xdcoc vdd 0 outp outn in_outp in_outn vbn vbc chala_dcoc

* slicer input
Cload_p outp 0 200f
Cload_n outn 0 200f

.control
save vdd#branch in_outp in_outn s1_outp s1_outn outp outn
op
let idd_ua = -i(vdd)*1e6
if idd_ua < 10
  echo "dead bias: $&idd_ua uA from the supply"
  quit
end

* each stage's output over its own input
ac dec 50 10k 100meg
let stage1 = db((v(s1_outp) - v(s1_outn))/(v(in_outp) - v(in_outn)))
let stage2 = db((v(outp) - v(outn))/(v(s1_outp) - v(s1_outn)))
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
