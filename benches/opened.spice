* Chala top level with each loop opened at a gate, for loop and block benches
.include ../cells/wires/chala.spice

* The feedback gates and the offset loop's sense inputs are ports, so that
* a bench closes each loop through its own series source. Wiring and wire
* estimates are those of the top cell.
.subckt chala_opened vdd vss inp inn outp outn trim3 trim2 trim1 trim0
+ s1_fbp s1_fbn s2_fbp s2_fbn dc_senp dc_senn en
Xbias vdd vss vbn vbc vcmi en chala_bias
Xinput vdd vss inp inn in_outp in_outn vbn vbc vcmi trim3 trim2 trim1 trim0 chala_input
Xstage1 vdd vss in_outp in_outn s1_outp s1_outn s1_fbp s1_fbn vbn vbc chala_stage1
Xstage2 vdd vss s1_outp s1_outn outp outn s2_fbp s2_fbn vbn vbc chala_stage2
Xdcoc vdd vss dc_senp dc_senn in_outp in_outn vbn vbc chala_dcoc

Xwires vbn vbc vcmi in_outp in_outn s1_outp s1_outn outp outn vss chala_wires
.ends chala_opened
