* Chala block-run fixture: the opened top between its source and the slicer
* supply ramp for the transient start, full supply for op and ac
Vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
Vsource_p src_p 0 dc 0 ac 0.5 sin(0 {tone/2} 450k 0 0 0)
Vsource_n src_n 0 dc 0 ac -0.5 sin(0 {-tone/2} 450k 0 0 0)
.param tone=0

Xdut vdd 0 inp inn outp outn trim3 trim2 trim1 trim0 s1_fbp s1_fbn s2_fbp s2_fbn dc_senp dc_senn en chala_opened
Cload_p outp 0 200f
Cload_n outn 0 200f

* loops closed through series sources, each an injection point
Vstage1_p s1_fbp xdut.s1_outp dc 0 ac 0
Vstage1_n s1_fbn xdut.s1_outn dc 0 ac 0
Vstage2_p s2_fbp outp dc 0 ac 0
Vstage2_n s2_fbn outn dc 0 ac 0
Voffset_p dc_senp outp dc 0 ac 0
Voffset_n dc_senn outn dc 0 ac 0
