Chala startup: bias start-up from a 1 us and a 1 ms supply ramp
* The bias's configuration lists the bias alone, so the other cells come
* from their schematics here.
.include cells/chala_bias.spice
.include cells/chala_input.spice
.include cells/chala_stage1.spice
.include cells/chala_stage2.spice
.include cells/chala_dcoc.spice
.include benches/fixture.spice
.param ramp=1u

Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vsource_p src_p 0 0
Vsource_n src_n 0 0

.control
save vdd outp outn xdut.in_outp xdut.in_outn xdut.s1_outp xdut.s1_outn

* each tail shows as the common-mode drop across its cell's loads
tran 10n 80u 0 20n
let input_drop = v(vdd) - (v(xdut.in_outp) + v(xdut.in_outn))/2
let stage1_drop = v(vdd) - (v(xdut.s1_outp) + v(xdut.s1_outn))/2
let stage2_drop = v(vdd) - (v(outp) + v(outn))/2
wrdata startup_fast.txt v(vdd) input_drop stage1_drop stage2_drop

alterparam ramp=1m
reset
tran 100n 1.08m 0 200n
let input_drop = v(vdd) - (v(xdut.in_outp) + v(xdut.in_outn))/2
let stage1_drop = v(vdd) - (v(xdut.s1_outp) + v(xdut.s1_outn))/2
let stage2_drop = v(vdd) - (v(outp) + v(outn))/2
wrdata startup_slow.txt v(vdd) input_drop stage1_drop stage2_drop
.endc
.end
