* Chala top level, wiring only
.subckt chala vdd vss inp inn outp outn trim3 trim2 trim1 trim0 en

* bias
Xbias vdd vss vbn vbc vcmi en chala_bias

* signal path
Xinput vdd vss inp inn in_outp in_outn vbn vbc vcmi trim3 trim2 trim1 trim0 chala_input
Xstage1 vdd vss in_outp in_outn s1_outp s1_outn s1_outp s1_outn vbn vbc chala_stage1
Xstage2 vdd vss s1_outp s1_outn outp outn outp outn vbn vbc chala_stage2

* offset loop, sensing the outputs into the input cell's loads
Xdcoc vdd vss outp outn in_outp in_outn vbn vbc chala_dcoc
.ends chala
