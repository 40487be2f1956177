Chala burst: 1010 wake-up bursts at 40 and 400 mVpp after power-up
.include benches/fixture.spice
.param bit=2u edge=50n small=40m large=400m
.param first={300u} second={first + 32*bit + 100u}

Vdd vdd 0 pwl(0 0 10u {vdd})

* Each side stacks, per burst, a window of minus half the swing over the
* whole burst and a pulse of the full swing on every '1' bit, which gives
* +-swing/2 about zero during a burst and exactly zero outside it.
Vwindow1_p src_p w1p pulse(0 {-small/4} {first} {edge} {edge} {32*bit - edge} 1 1)
Vdata1_p w1p w2p pulse(0 {small/2} {first} {edge} {edge} {bit - edge} {2*bit} 16)
Vwindow2_p w2p w3p pulse(0 {-large/4} {second} {edge} {edge} {32*bit - edge} 1 1)
Vdata2_p w3p 0 pulse(0 {large/2} {second} {edge} {edge} {bit - edge} {2*bit} 16)
Vwindow1_n src_n w1n pulse(0 {small/4} {first} {edge} {edge} {32*bit - edge} 1 1)
Vdata1_n w1n w2n pulse(0 {-small/2} {first} {edge} {edge} {bit - edge} {2*bit} 16)
Vwindow2_n w2n w3n pulse(0 {large/4} {second} {edge} {edge} {32*bit - edge} 1 1)
Vdata2_n w3n 0 pulse(0 {-large/2} {second} {edge} {edge} {bit - edge} {2*bit} 16)

.control
save vdd#branch outp outn src_p src_n
tran 20n 560u 0 40n
let output = v(outp) - v(outn)
let input = v(src_p) - v(src_n)
let supply = -i(vdd)
wrdata burst.txt output input supply
.endc
.end
