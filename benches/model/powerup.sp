habrix model characterisation, transistor power-up with 20 uA of photocurrent
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/photodiode.sp
.include @ROOT@/benches/fixture.sp
xfixture vdd ibias g1 g0 outp outn fixture code=@CODE@ ramp=1u
ilight 0 anode dc 20u
xphoto anode iin 0 photodiode
xcore iin ibias g1 g0 vop von nbias vdd 0 0 rx_core
xbuffer vop von outp outn nbias vdd 0 buffer
.control
save outp outn xcore.xreturn.out xcore.xoffset.out
tran 5n @STOP@ 0 20n
let out = v(outp) - v(outn)
wrdata powerup.dat out v(xcore.xreturn.out) v(xcore.xoffset.out)
.endc
.end
