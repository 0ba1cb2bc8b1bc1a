habrix power-up, 20 uA of photocurrent, code 3
.include benches/photodiode.sp
.include benches/fixture.sp
xfixture vdd ibias g1 g0 outp outn fixture code=3 ramp=1u
ilight 0 anode dc 20u
xphoto anode iin 0 photodiode
xcore iin ibias g1 g0 vop von nbias vdd 0 0 rx_core
xbuffer vop von outp outn nbias vdd 0 buffer
.control
save outp outn xcore.xreturn.out xcore.xoffset.out
tran 5n 35u 0 20n

* largest excursion after 30 us, with its sign
let out = 1e3 * (v(outp) - v(outn))
meas tran highest max out from=30u to=35u
meas tran lowest min out from=30u to=35u
if abs(highest) > abs(lowest)
  let worst = highest
else
  let worst = lowest
end
echo "vos_30us_mv = $&worst"

* last time outside 20 mV, zero if never
let outside = time * (abs(out) gt 20)
let settle_us = 1e6 * vecmax(outside)
echo "settle_us = $&settle_us"
wrdata startup.dat out v(xcore.xreturn.out) v(xcore.xoffset.out)
.endc
.end
