Chala loops: loop gain and margins of both gain stages and the offset loop
.include benches/drive.spice
.include cells/wires/chala.spice
.include cells/wires/chala_bias.spice
.include cells/wires/chala_input.spice
.include cells/wires/chala_dcoc.spice

Vdd vdd 0 {vdd}
Vsource_p src_p 0 0
Vsource_n src_n 0 0

* the top level, with each loop opened at a gate by a series injection
Xbias vdd 0 vbn vbc vcmi chala_bias
Xinput vdd 0 inp inn in_outp in_outn vbn vbc vcmi trim3 trim2 trim1 trim0 chala_input
Xstage1 vdd 0 in_outp in_outn s1_outp s1_outn s1_fbp s1_fbn vbn vbc chala_stage1
Xstage2 vdd 0 s1_outp s1_outn outp outn s2_fbp s2_fbn vbn vbc chala_stage2
Xdcoc vdd 0 dc_senp dc_senn in_outp in_outn vbn vbc chala_dcoc

* wire estimates as in the top cell, with the feedback gates on their own nets
Xwires vbn vbc vcmi in_outp in_outn s1_outp s1_outn outp outn 0 chala_wires
Xbias_wires vcmi xbias.pgate xbias.ngate xbias.degen vbn xbias.mirror_drain vbc xbias.replica_source xbias.cm_tail xbias.start xbias.unit_drain xbias.bank_drain 0 chala_bias_wires
Xinput_wires inp inn xinput.gp xinput.gn in_outp in_outn xinput.tail vcmi vbn vbc trim3 trim2 trim1 trim0 0 chala_input_wires
Xdcoc_wires dc_senp dc_senn xdcoc.fp xdcoc.fn in_outp in_outn xdcoc.tail vbn vbc 0 chala_dcoc_wires

Cload_p outp 0 200f
Cload_n outn 0 200f

Vstage1_p s1_fbp s1_outp dc 0 ac 0
Vstage1_n s1_fbn s1_outn dc 0 ac 0
Vstage2_p s2_fbp outp dc 0 ac 0
Vstage2_n s2_fbn outn dc 0 ac 0
Voffset_p dc_senp outp dc 0 ac 0
Voffset_n dc_senn outn dc 0 ac 0

.control
save vdd#branch outp outn s1_outp s1_outn s1_fbp s1_fbn s2_fbp s2_fbn dc_senp dc_senn
op
let idd_ua = -i(vdd)*1e6
if idd_ua < 10
  echo "dead bias: $&idd_ua uA from the supply"
  quit
end

* one injection at a time, T = -v(return)/v(injected side)
alter @vstage1_p[acmag] = 0.5
alter @vstage1_n[acmag] = 0.5
alter @vstage1_n[acphase] = 180
ac dec 50 100k 1g
let loop = -(v(s1_outp) - v(s1_outn))/(v(s1_fbp) - v(s1_fbn))
wrdata loop_stage1.txt loop
alter @vstage1_p[acmag] = 0
alter @vstage1_n[acmag] = 0

alter @vstage2_p[acmag] = 0.5
alter @vstage2_n[acmag] = 0.5
alter @vstage2_n[acphase] = 180
ac dec 50 100k 1g
let loop = -(v(outp) - v(outn))/(v(s2_fbp) - v(s2_fbn))
wrdata loop_stage2.txt loop
alter @vstage2_p[acmag] = 0
alter @vstage2_n[acmag] = 0

alter @voffset_p[acmag] = 0.5
alter @voffset_n[acmag] = 0.5
alter @voffset_n[acphase] = 180
ac dec 50 10 100meg
let loop = -(v(outp) - v(outn))/(v(dc_senp) - v(dc_senn))
wrdata loop_offset.txt loop
.endc
.end
