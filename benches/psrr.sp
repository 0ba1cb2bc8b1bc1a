habrix supply rejection at code 3, referred to the input
.include benches/photodiode.sp
.include benches/fixture.sp
xfixture vdd ibias g1 g0 outp outn fixture code=3 ripple=1
ilight 0 anode dc 20u ac 0
xphoto anode iin 0 photodiode
xcore iin ibias g1 g0 vop von nbias vdd 0 0 rx_core
xbuffer vop von outp outn nbias vdd 0 buffer
.control
* a failed operating point must stop the run, not fall back to a transient one
optran 1 1 1 0 0 0
save outp outn

* ripple alone, then the light alone
ac dec 20 1meg 1g
let ripple = mag(v(outp) - v(outn))
alter @v.xfixture.xsupplies.vsupply[acmag] = 0
alter @ilight[acmag] = 1
ac dec 20 1meg 1g
let zt = mag(v(outp) - v(outn))

* output per volt of ripple over the transimpedance at the same frequency
let psrr = 1e6 * ac1.ripple / zt
meas ac psrr_10mhz find psrr at=10e6
meas ac psrr_100mhz find psrr at=100e6
meas ac psrr_250mhz find psrr at=250e6
echo "psrr_ua_10mhz = $&psrr_10mhz"
echo "psrr_ua_100mhz = $&psrr_100mhz"
echo "psrr_ua_250mhz = $&psrr_250mhz"
wrdata psrr.dat psrr
.endc
.end
