* Chala top level, wiring only
.include wires/chala.spice
.include wires/chala_bias.spice
.include wires/chala_input.spice
.include wires/chala_dcoc.spice

.subckt chala vdd vss inp inn outp outn trim3 trim2 trim1 trim0 en

* bias
Xbias vdd vss vbn vbc vcmi en chala_bias

* signal path
Xinput vdd vss inp inn in_outp in_outn vbn vbc vcmi trim3 trim2 trim1 trim0 chala_input
Xstage1 vdd vss in_outp in_outn s1_outp s1_outn s1_outp s1_outn vbn vbc chala_stage1
Xstage2 vdd vss s1_outp s1_outn outp outn outp outn vbn vbc chala_stage2

* offset loop, sensing the outputs into the input cell's loads
Xdcoc vdd vss outp outn in_outp in_outn vbn vbc chala_dcoc

* estimated wire loads
* Cell files hold devices only, so that a drawn cell compares with its own
* file. The estimates reach each cell's inner nets by their flattened names
* (xbias.pgate), and a cell's line goes when its layout lands.
Xwires vbn vbc vcmi in_outp in_outn s1_outp s1_outn outp outn vss chala_wires
Xbias_wires vcmi xbias.pgate xbias.ngate xbias.degen vbn xbias.mirror_drain vbc xbias.replica_source xbias.cm_tail xbias.start xbias.unit_drain xbias.bank_drain en xbias.en_b xbias.kick vss chala_bias_wires
Xinput_wires inp inn xinput.gp xinput.gn in_outp in_outn xinput.tail vcmi vbn vbc trim3 trim2 trim1 trim0 vss chala_input_wires
Xdcoc_wires outp outn xdcoc.fp xdcoc.fn in_outp in_outn xdcoc.tail vbn vbc vss chala_dcoc_wires
.ends chala
