Chala loops: loop gain and margins of both gain stages and the offset loop
* A drawn block's configuration lists that block alone, so the other cells
* come from their schematics here.
.include cells/chala_bias.spice
.include cells/chala_input.spice
.include cells/chala_stage1.spice
.include cells/chala_stage2.spice
.include cells/chala_dcoc.spice
.include benches/drive.spice
.include benches/opened.spice

Vdd vdd 0 {vdd}
Vsource_p src_p 0 0
Vsource_n src_n 0 0

* each loop opened at a gate by a series injection
Xdut vdd 0 inp inn outp outn trim3 trim2 trim1 trim0 s1_fbp s1_fbn s2_fbp s2_fbn dc_senp dc_senn en chala_opened

Cload_p outp 0 200f
Cload_n outn 0 200f

Vstage1_p s1_fbp xdut.s1_outp dc 0 ac 0
Vstage1_n s1_fbn xdut.s1_outn dc 0 ac 0
Vstage2_p s2_fbp outp dc 0 ac 0
Vstage2_n s2_fbn outn dc 0 ac 0
Voffset_p dc_senp outp dc 0 ac 0
Voffset_n dc_senn outn dc 0 ac 0

.control
save vdd#branch outp outn xdut.s1_outp xdut.s1_outn s1_fbp s1_fbn s2_fbp s2_fbn dc_senp dc_senn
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
let loop = -(v(xdut.s1_outp) - v(xdut.s1_outn))/(v(s1_fbp) - v(s1_fbn))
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
