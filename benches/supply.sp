habrix supply current, code 3
.include benches/photodiode.sp
.include benches/fixture.sp
xfixture vdd ibias g1 g0 outp outn fixture code=3
ilight 0 anode dc 20u
xphoto anode iin 0 photodiode
xcore iin ibias g1 g0 vop von nbias vdd 0 0 rx_core
xbuffer vop von outp outn nbias vdd 0 buffer
.control
* a failed operating point must stop the run, not fall back to a transient one
optran 1 1 1 0 0 0
save v.xfixture.xsupplies.vsupply#branch
tran 10p 20n
meas tran supply avg i(v.xfixture.xsupplies.vsupply) from=10n to=20n
let idd = -1e3 * supply
echo "idd_ma = $&idd"
.endc
.end
