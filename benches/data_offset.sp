habrix output offset held under prbs7 data, code 3
.include benches/photodiode.sp
.include benches/fixture.sp
.include build/prbs7_long.sp
xfixture vdd ibias g1 g0 outp outn fixture code=3
xphoto anode iin 0 photodiode
xcore iin ibias g1 g0 vop von nbias vdd 0 0 rx_core
xbuffer vop von outp outn nbias vdd 0 buffer
.control
* a failed operating point must stop the run, not fall back to a transient one
optran 1 1 1 0 0 0
save outp outn xcore.xoffset.fp xcore.xoffset.fn
* a 500 ps step, a fifth of a bit, moves the mean by 0.01 mV against a 50 ps step (tt, schematic) and runs five times faster
tran 10p 10.161u 0 500p

* mean over the last two whole periods, more than four loop time constants in
let out = v(outp) - v(outn)
meas tran average avg out from=9.526u to=10.161u
meas tran rest find out at=1n
let vos = 1e3 * average
let shift = 1e3 * (average - rest)
echo "vos_data_mv = $&vos"
echo "shift_mv = $&shift"
let filtered = v(xcore.xoffset.fp) - v(xcore.xoffset.fn)
meas tran filtered_max max filtered
meas tran filtered_min min filtered
let swing = 1e3 * max(abs(filtered_max), abs(filtered_min))
echo "ota2_input_mv = $&swing"
.endc
.end
