habrix gain change under prbs7 data: code 3 to 0 and back with both pins, then g0 alone to code 2
.include benches/photodiode.sp
.include benches/fixture.sp
.include build/prbs7_long.sp
xsupplies vdd ibias outp outn supplies
xpins g1 g0 gainsteps first=0.5u hold=2u
xphoto anode iin 0 photodiode
xcore iin ibias g1 g0 vop von nbias vdd 0 0 rx_core
xbuffer vop von outp outn nbias vdd 0 buffer

.control
* a failed operating point must stop the run, not fall back to a transient one
optran 1 1 1 0 0 0
set wr_singlescale
save outp outn nbias
* a 200 ps step moves the highest output by at most 0.3 % against 100 ps (ff_hot, schematic, 2 us and 3 us holds)
tran 10p 6.5u 0 200p
let out = v(outp) - v(outn)
wrdata gain_change.dat out v(outp) v(outn) v(nbias)
.endc
.end
