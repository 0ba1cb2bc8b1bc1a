habrix model characterisation, buffer and offset integrator with the loop open
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.sp
.param code=@CODE@
xfixture vdd ibias g1 g0 outp outn fixture code={code}
xcore iin ibias g1 g0 vop von nbias vdd 0 0 rx_core
xbuffer vop von outp outn nbias vdd 0 buffer

* stage-2 outputs driven differentially about their rest voltages
vpbase pbase 0 dc @rest_vop@
vnbase nbase 0 dc @rest_von@
vdrive drive 0 dc 0 ac 1
ep vop pbase drive 0 0.5
en von nbase drive 0 -0.5

* integrator 2 held at rest, integrator 1 too
voffset xcore.xoffset.out 0 dc @rest_offset_out@ ac 0
vreturn xcore.xreturn.out 0 dc @rest_return_out@
ilight 0 iin dc 20u

.control
save outp outn xcore.xoffset.fp xcore.xoffset.fn voffset#branch

* buffer gain and shape, input filter pole
ac dec 40 1e3 10g
let buffer = v(outp) - v(outn)
let buffer_db = db(buffer)
let buffer_re = real(buffer)
wrdata buffer.dat buffer_db
meas ac b_db find buffer_db at=10e6
meas ac b_re find buffer_re at=10e6
let b = 10^(b_db / 20)
echo "buffer_gain = $&b"
echo "buffer_sign = $&b_re"
let filter_db = db(v(xcore.xoffset.fp) - v(xcore.xoffset.fn))
meas ac f_db find filter_db at=1e3
let filter_n = filter_db - f_db
meas ac filter_pole when filter_n=-3 fall=1
echo "filter_pole_hz = $&filter_pole"
destroy all

* c2 and the ota output conductance from the current into the held integrator node
alter vdrive acmag = 0
alter voffset acmag = 1
ac lin 1 10e3 10e3
let c2 = -imag(i(voffset)) / (2 * pi * 10e3)
let conductance = -real(i(voffset))
echo "c2_farad = $&c2"
echo "offset_siemens = $&conductance"
destroy all
alter voffset acmag = 0

* ota current against input at both levels of g0, which switches its degeneration
foreach code @codes_ota@
  alterparam code = $code
  reset
  foreach x @sweep_ota@
    alter vdrive dc = $x
    op
    let y = i(voffset)
    echo "point offset_ota_c$code $x $&y"
    destroy all
  end
end

* ota current against output at both extremes of input, at the code of the run
alterparam code = @CODE@
reset
foreach drive 0.25 -0.25
  alter vdrive dc = $drive
  foreach x @sweep_integrator@
    alter voffset dc = $x
    op
    let y = i(voffset)
    echo "point offset_window$drive $x $&y"
    destroy all
  end
end
.endc
.end
