habrix model characterisation, vga stage 1 and the steering pair with both loops open
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.sp
.param code=0
xfixture vdd ibias g1 g0 outp outn fixture code={code}
xcore iin ibias g1 g0 vop von nbias vdd 0 0 rx_core
xbuffer vop von outp outn nbias vdd 0 buffer

* tia outputs and integrators held at rest
vtbase tbase 0 dc @rest_vt@
vt xcore.vt tbase dc 0 ac -1
vd xcore.vd 0 dc @rest_vd@
vin iin 0 dc @rest_iin@
vreturn xcore.xreturn.out 0 dc @rest_return_out@
voffset xcore.xoffset.out 0 dc @rest_offset_out@

.control
save xcore.v1p xcore.v1n

* sweeps are operating points one by one, which is far quicker here than dc
foreach code @codes_stage@
  alterparam code = $code
  reset
  ac dec 40 1meg 10g
  let gain = v(xcore.v1p) - v(xcore.v1n)
  let gain_db = db(gain)
  let gain_re = real(gain)
  wrdata vga1_c{$code}.dat gain_db
  meas ac a_db find gain_db at=10e6
  meas ac a_re find gain_re at=10e6
  let a = 10^(a_db / 20)
  echo "vga1_gain_c$code = $&a"
  echo "vga1_sign_c$code = $&a_re"
  destroy all

  foreach x @sweep_stage@
    alter vt dc = $x
    op
    let y = v(xcore.v1p) - v(xcore.v1n)
    echo "point vga1_c$code $x $&y"
    destroy all
  end
end

foreach code @codes_steering@
  alterparam code = $code
  reset
  foreach x @sweep_integrator@
    alter voffset dc = $x
    op
    let y = v(xcore.v1p) - v(xcore.v1n)
    echo "point steering_c$code $x $&y"
    destroy all
  end
end
.endc
.end
