Chala toggle: en dropped twice while a 40 mVpp burst runs
.include benches/fixture.spice
.param bit=2u edge=50n small=40m start=20u stop=620u
.param en_drop=300u en_off=20u en_drop2=470u en_off2=50n

Vdd vdd 0 pwl(0 0 10u {vdd})

* one 1010 burst from start to stop, running on through both drops of en,
* built as in the burst bench
Vwindow_p src_p data_p pulse(0 {-small/4} {start} {edge} {edge} {stop - start - edge} 1 1)
Vdata_p data_p 0 pulse(0 {small/2} {start} {edge} {edge} {bit - edge} {2*bit} {(stop - start)/(2*bit)})
Vwindow_n src_n data_n pulse(0 {small/4} {start} {edge} {edge} {stop - start - edge} 1 1)
Vdata_n data_n 0 pulse(0 {-small/2} {start} {edge} {edge} {bit - edge} {2*bit} {(stop - start)/(2*bit)})

.control
save vdd en outp outn src_p src_n
tran 100n 630u 0 250n
let output = v(outp) - v(outn)
let input = v(src_p) - v(src_n)
wrdata toggle.txt output input v(en) v(vdd)
.endc
.end
