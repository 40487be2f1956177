Chala offset: differential output offset after start-up
.include benches/fixture.spice

Vdd vdd 0 pwl(0 0 10u {vdd})
Vsource_p src_p 0 0
Vsource_n src_n 0 0

.control
save vdd#branch outp outn
tran 100n 300u 0 200n

* idle current over the last 50 us tells a live bias from a dead one
meas tran idd_mean avg i(vdd) from=250u to=300u
let idd_ua = -idd_mean*1e6
echo "idd_ua = $&idd_ua"
if idd_ua < 10
  echo "dead bias: $&idd_ua uA from the supply, no offset given"
else
  let differential = v(outp) - v(outn)
  meas tran offset_mean avg differential from=280u to=300u
  let offset_mv = offset_mean*1e3
  echo "offset_mv = $&offset_mv"
end
.endc
.end
