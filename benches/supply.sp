Chala supply: differential output over a small signal on vdd, referred to the input
.include benches/fixture.spice

* both inputs held at zero through the 10 kohm source
Vdd vdd 0 dc {vdd} ac 1
Vsource_p src_p 0 dc 0 ac 0
Vsource_n src_n 0 dc 0 ac 0

.control
save vdd#branch outp outn
op
let idd_ua = -i(vdd)*1e6

* a multiplier resting at zero current gives no figures
if idd_ua < 10
  echo "dead bias: $&idd_ua uA from the supply"
else
  ac lin 4 1meg 4meg
  let from_supply = v(outp) - v(outn)

  * the chain's own gain at the same points, from the input this time
  alter vdd acmag = 0
  alter vsource_p acmag = 0.5
  alter vsource_n acmag = 0.5
  alter vsource_n acphase = 180
  ac lin 4 1meg 4meg
  let gain = v(outp) - v(outn)
  let referred = 1e6 * mag(ac1.from_supply) / mag(gain)
  let supply_uvv_1mhz = referred[0]
  let supply_uvv_4mhz = referred[3]
  let gain_1mhz_db = db(gain[0])
  let gain_4mhz_db = db(gain[3])
  echo "supply_uvv_1mhz = $&supply_uvv_1mhz"
  echo "supply_uvv_4mhz = $&supply_uvv_4mhz"
  echo "gain_1mhz_db = $&gain_1mhz_db"
  echo "gain_4mhz_db = $&gain_4mhz_db"
end
.endc
.end
