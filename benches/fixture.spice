* Chala testbench fixture: the amplifier between its source and the slicer
.include benches/drive.spice
.include cells/chala.spice

Xdut vdd 0 inp inn outp outn trim3 trim2 trim1 trim0 en chala

* slicer input
Cload_p outp 0 200f
Cload_n outn 0 200f
