* Chala testbench fixture: the amplifier between its source and the slicer
.include benches/drive.spice
.include cells/chala.spice
.include cells/wires/chala.spice

Xdut vdd 0 inp inn outp outn trim3 trim2 trim1 trim0 en chala

* wiring between the blocks
* The top cell holds instances only, so that the drawn macro compares with
* it, and its wiring attaches here by the flattened net names.
Xwires xdut.vbn xdut.vbc xdut.vcmi xdut.in_outp xdut.in_outn xdut.s1_outp xdut.s1_outn outp outn 0 chala_wires

* slicer input
Cload_p outp 0 200f
Cload_n outn 0 200f
