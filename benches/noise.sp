Chala noise: input-referred noise from 10 kHz to 2 MHz
.include benches/fixture.spice
.param source_noise=0
.options klu=0

Vdd vdd 0 {vdd}

* one differential source, split onto both sides
Vsignal signal 0 dc 0 ac 1
Esource_p src_p 0 signal 0 0.5
Esource_n src_n 0 signal 0 -0.5

.control
op
let idd_ua = -i(vdd)*1e6
if idd_ua < 10
  echo "dead bias: $&idd_ua uA from the supply"
else
  noise v(outp, outn) vsignal dec 50 10k 2meg 1
  setplot noise2
  let vn_uvrms = inoise_total*1e6
  echo "vn_uvrms = $&vn_uvrms"
end
.endc
.end
