Chala ac: midband gain, band edges and peaking
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vsource_p src_p 0 dc 0 ac 0.5
Vsource_n src_n 0 dc 0 ac -0.5

.control
save vdd#branch outp outn xdut.in_outp xdut.in_outn xdut.s1_outp xdut.s1_outn
op
let idd_ua = -i(vdd)*1e6

* a multiplier resting at zero current gives no figures
if idd_ua < 10
  echo "dead bias: $&idd_ua uA from the supply"
else
  ac dec 50 100 100meg
  let gain = db(v(outp) - v(outn))
  wrdata ac_gain.txt gain
  meas ac gain_db find gain at=450k
  let relative = gain - gain_db
  meas ac lower_edge when relative=-3 rise=1
  meas ac upper_edge when relative=-3 fall=last
  meas ac peaking_db max relative
  let fl_khz = lower_edge/1e3
  let fh_mhz = upper_edge/1e6
  echo "fl_khz = $&fl_khz"
  echo "fh_mhz = $&fh_mhz"

  * each stage on its own, from the inner nets
  let stage1 = db((v(xdut.s1_outp) - v(xdut.s1_outn))/(v(xdut.in_outp) - v(xdut.in_outn)))
  let stage2 = db((v(outp) - v(outn))/(v(xdut.s1_outp) - v(xdut.s1_outn)))
  meas ac stage1_gain_db find stage1 at=450k
  meas ac stage2_gain_db find stage2 at=450k
  let stage1_relative = stage1 - stage1_gain_db
  let stage2_relative = stage2 - stage2_gain_db
  meas ac stage1_edge when stage1_relative=-3 fall=last
  meas ac stage2_edge when stage2_relative=-3 fall=last
  let stage_width_ratio = stage2_edge/stage1_edge
  echo "stage_width_ratio = $&stage_width_ratio"
end
.endc
.end
