Chala power: supply current with en low, then the start-up and the output's settling after en rises
* The bias's configuration lists the bias alone, so the other cells come
* from their schematics here.
.include cells/chala_bias.spice
.include cells/chala_input.spice
.include cells/chala_stage1.spice
.include cells/chala_stage2.spice
.include cells/chala_dcoc.spice
.include benches/fixture.spice
.param en_start=0 en_rise=200u

* The supply ramps with en low, so the offset loop's capacitor holds
* nothing when en rises. A power-down of more than 1 ms leaves the same
* state, since the capacitor decays with 94 us.
Vdd vdd 0 pwl(0 0 10u {vdd})
Vsource_p src_p 0 0
Vsource_n src_n 0 0

.control
save vdd#branch vdd en outp outn xdut.in_outp xdut.in_outn xdut.s1_outp xdut.s1_outn
tran 100n 350u 0 250n

* off current, once the power-down has settled
meas tran idd_off avg i(vdd) from=150u to=195u
let off_current_ua = -idd_off*1e6
echo "off_current_ua = $&off_current_ua"

* measure.py takes the start-up from the tails' load drops and the wake
* from the differential output, which carries the sample's own offset
let output = v(outp) - v(outn)
let input_drop = v(vdd) - (v(xdut.in_outp) + v(xdut.in_outn))/2
let stage1_drop = v(vdd) - (v(xdut.s1_outp) + v(xdut.s1_outn))/2
let stage2_drop = v(vdd) - (v(outp) + v(outn))/2
wrdata power.txt output v(en) v(vdd) input_drop stage1_drop stage2_drop
.endc
.end
