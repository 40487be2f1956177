Chala power: supply current with en low, and the wake time after en rises
* The bias's configuration lists the bias alone, so the other cells come
* from their schematics here.
.include cells/chala_bias.spice
.include cells/chala_input.spice
.include cells/chala_stage1.spice
.include cells/chala_stage2.spice
.include cells/chala_dcoc.spice
.include benches/fixture.spice
.param en_start=0 en_rise=1m
.param bit=2u edge=50n small=40m bits=100

* The supply ramps with en low, so the offset loop holds nothing when en
* rises, as after a long power-down.
Vdd vdd 0 pwl(0 0 10u {vdd})

* a 1010 burst at 40 mVpp that starts with the rise of en, built as in the
* burst bench: a window of minus a quarter swing a side and a pulse on
* every '1' bit
Vwindow_p src_p data_p pulse(0 {-small/4} {en_rise} {edge} {edge} {bits*bit - edge} 1 1)
Vdata_p data_p 0 pulse(0 {small/2} {en_rise} {edge} {edge} {bit - edge} {2*bit} {bits/2})
Vwindow_n src_n data_n pulse(0 {small/4} {en_rise} {edge} {edge} {bits*bit - edge} 1 1)
Vdata_n data_n 0 pulse(0 {-small/2} {en_rise} {edge} {edge} {bit - edge} {2*bit} {bits/2})

.control
save vdd#branch vdd en outp outn src_p src_n

* The step is held to 250 ns all through, so that no bit centre is read
* from a long interpolated step. At ss_cold a 20 ns step gave the same wake
* and bit-centre outputs within 1 mV once the first overshoot had passed.
tran 100n 1.21m 0 250n

* off current, late in the power-down
meas tran idd_off avg i(vdd) from=0.8m to=0.98m
let off_current_ua = -idd_off*1e6
echo "off_current_ua = $&off_current_ua"

* The wake is taken by measure.py from the rise of en to the centre of the
* first half-bit (2 us of one polarity) from which every later one is
* right, so a lucky half-bit during the settling does not count. A burst
* that does not end in 16 right half-bits gives no figure, so a wake of up
* to 169 us is measured as such.
let output = v(outp) - v(outn)
let input = v(src_p) - v(src_n)
wrdata power.txt output input v(en) v(vdd)
.endc
.end
