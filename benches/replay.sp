Chala replay: a trim code on transistors at 1.8 V and 27 C, then at the corner
* The trim bench puts the corner's header and the cells ahead of this body,
* and sets trim_result, corner_vdd and corner_temp.

.include drive.spice
.include opened.spice
.include blocks_fixture.spice

.control
set num_threads = 1
save vdd#branch outp outn

* every code at 1.8 V and 27 C
alterparam vdd = 1.8
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam trim_code = $code
  reset
  option temp = 27
  op
  let idd_ua = -i(vdd)*1e6
  if idd_ua < 10
    echo "dead bias: $&idd_ua uA from the supply at code $code"
    quit 1
  end
  ac lin 1 450k 450k
  let gain = db(v(outp) - v(outn))
  echo "room_gain_$code = $&gain"
end

* the chosen code at the corner's own supply and temperature
alterparam vdd = $corner_vdd
alterparam trim_code = $trim_result
reset
option temp = $corner_temp
op
let idd_ua = -i(vdd)*1e6
if idd_ua < 10
  echo "dead bias: $&idd_ua uA from the supply at the corner"
  quit 1
end
ac lin 1 450k 450k
let gain = db(v(outp) - v(outn))
echo "corner_gain = $&gain"
.endc
.end
