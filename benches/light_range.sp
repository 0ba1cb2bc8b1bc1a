habrix residual output offset against dc light, code 3
.include benches/photodiode.sp
.include benches/fixture.sp
.param light=20
xfixture vdd ibias g1 g0 outp outn fixture code=3
ilight 0 anode dc {light*1u}
xphoto anode iin 0 photodiode
xcore iin ibias g1 g0 vop von nbias vdd 0 0 rx_core
xbuffer vop von outp outn nbias vdd 0 buffer
.control
* a failed operating point must stop the run, not fall back to a transient one
optran 1 1 1 0 0 0
save outp outn
tran 2n 2u

* a failed operating point leaves the integrators anywhere, so the output must sit still
let out = v(outp) - v(outn)
meas tran highest max out from=1u to=2u
meas tran lowest min out from=1u to=2u
meas tran late find out at=2u
let drift = 1e3 * (highest - lowest)
echo "drift_mv = $&drift"
if drift < 1
  let vos = 1e3 * late
  echo "vos_mv = $&vos"
else
  echo "offset not settled: the output moved $&drift mV over the last 1 us"
end
.endc
.end
