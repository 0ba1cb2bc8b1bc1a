habrix prbs7 eye at 400 Mb/s
.include benches/photodiode.sp
.include benches/fixture.sp
.include build/prbs7.sp
.param code=3
xfixture vdd ibias g1 g0 outp outn fixture code={code}
xphoto anode iin 0 photodiode
xcore iin ibias g1 g0 vop von nbias vdd 0 0 rx_core
xbuffer vop von outp outn nbias vdd 0 buffer
.control
* a failed operating point must stop the run, not fall back to a transient one
optran 1 1 1 0 0 0
save outp outn xcore.xoffset.fp xcore.xoffset.fn
tran 5p 650n 0 20p
let out = v(outp) - v(outn)
wrdata eye.dat out

* offset integrator input after its filter
let filtered = v(xcore.xoffset.fp) - v(xcore.xoffset.fn)
meas tran filtered_max max filtered
meas tran filtered_min min filtered
let swing = 1e3 * max(abs(filtered_max), abs(filtered_min))
echo "ota2_input_mv = $&swing"
.endc
.end
