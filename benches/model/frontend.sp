habrix model characterisation, whole front end: operating point and transimpedance
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/photodiode.sp
.include @ROOT@/benches/fixture.sp
xfixture vdd ibias g1 g0 outp outn fixture code=@CODE@
ilight 0 anode dc 20u ac 1
xphoto anode iin 0 photodiode
xcore iin ibias g1 g0 vop von nbias vdd 0 0 rx_core
xbuffer vop von outp outn nbias vdd 0 buffer
.control

* rest voltages, which the block runs force
op
let vt = v(xcore.vt)
let vd = v(xcore.vd)
let vin = v(iin)
let v1p = v(xcore.v1p)
let v1n = v(xcore.v1n)
let vop = v(vop)
let von = v(von)
let outp = v(outp)
let outn = v(outn)
let return_out = v(xcore.xreturn.out)
let offset_out = v(xcore.xoffset.out)
echo "rest_vt = $&vt"
echo "rest_vd = $&vd"
echo "rest_iin = $&vin"
echo "rest_v1p = $&v1p"
echo "rest_v1n = $&v1n"
echo "rest_vop = $&vop"
echo "rest_von = $&von"
echo "rest_outp = $&outp"
echo "rest_outn = $&outn"
echo "rest_return_out = $&return_out"
echo "rest_offset_out = $&offset_out"

* transimpedance of the whole front end and of the tia, dense enough to read -3 dB within 0.1 %
ac dec 200 1meg 10g
let zt = db(v(outp) - v(outn))
wrdata frontend_zt.dat zt
meas ac zt10 find zt at=10e6
let tia = v(xcore.vd) - v(xcore.vt)
let tia_db = db(tia)
let tia_re = real(tia)
wrdata frontend_tia.dat tia_db
meas ac tia_db10 find tia_db at=10e6
meas ac tia_re10 find tia_re at=10e6
let tia_ohm = 10^(tia_db10 / 20)
echo "zt_db = $&zt10"
echo "tia_ohm = $&tia_ohm"
echo "tia_sign = $&tia_re10"
.endc
.end
