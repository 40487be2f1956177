* Chala top level with each loop opened at a gate, for loop and block benches
.include ../cells/wires/chala.spice
.include ../cells/wires/chala_bias.spice
.include ../cells/wires/chala_input.spice
.include ../cells/wires/chala_dcoc.spice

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
Xbias_wires vcmi xbias.pgate xbias.ngate xbias.degen vbn xbias.mirror_drain vbc xbias.replica_source xbias.cm_tail xbias.start xbias.unit_drain xbias.bank_drain en xbias.en_b xbias.kick vss chala_bias_wires
Xinput_wires inp inn xinput.gp xinput.gn in_outp in_outn xinput.tail vcmi vbn vbc trim3 trim2 trim1 trim0 vss chala_input_wires
Xdcoc_wires dc_senp dc_senn xdcoc.fp xdcoc.fn in_outp in_outn xdcoc.tail vbn vbc vss chala_dcoc_wires
.ends chala_opened
