habrix gain change with 20 uA of dc light: code 3 to 0 and back with both pins, then g0 alone to code 2
.include benches/photodiode.sp
.include benches/fixture.sp
xsupplies vdd ibias outp outn supplies
xpins g1 g0 gainsteps first=0.5u hold=12u
ilight 0 anode dc 20u
xphoto anode iin 0 photodiode
xcore iin ibias g1 g0 vop von nbias vdd 0 0 rx_core
xbuffer vop von outp outn nbias vdd 0 buffer

.control
* a failed operating point must stop the run, not fall back to a transient one
optran 1 1 1 0 0 0
set wr_singlescale
save outp outn nbias xcore.vt xcore.vd
* the switch drive moves in tens of picoseconds, which the default truncation tolerance steps over
* at trtol = 0.5 the excursion is within 0.3 % of a run at 50 ps steps (ss_cold, schematic)
option trtol=0.5
tran 1n 36.5u 0 5n
let out = v(outp) - v(outn)
wrdata gain_change.dat out v(outp) v(outn) v(nbias)

* offset that the return loop leaves between the tia outputs, which a change of g1 amplifies
meas tran tia_rest find v(xcore.vt) at=0.4u
meas tran dummy_rest find v(xcore.vd) at=0.4u
let ota1_offset_mv = 1e3 * (tia_rest - dummy_rest)
echo "ota1_offset_mv = $&ota1_offset_mv"
.endc
.end
