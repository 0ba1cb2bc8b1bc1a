habrix model characterisation, vga stage 2 with both loops open
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.sp
.param code=0
xfixture vdd ibias g1 g0 outp outn fixture code={code}
xcore iin ibias g1 g0 vop von nbias vdd 0 0 rx_core
xbuffer vop von outp outn nbias vdd 0 buffer

* stage-1 outputs driven differentially about their rest voltages
vpbase pbase 0 dc @rest_v1p@
vnbase nbase 0 dc @rest_v1n@
vdrive drive 0 dc 0 ac 1
ep xcore.v1p pbase drive 0 0.5
en xcore.v1n nbase drive 0 -0.5

* integrators held at rest
vreturn xcore.xreturn.out 0 dc @rest_return_out@
voffset xcore.xoffset.out 0 dc @rest_offset_out@
ilight 0 iin dc 20u

.control
save vop von

foreach code @codes_stage@
  alterparam code = $code
  reset
  ac dec 40 1meg 10g
  let gain = v(vop) - v(von)
  let gain_db = db(gain)
  let gain_re = real(gain)
  wrdata vga2_c{$code}.dat gain_db
  meas ac a_db find gain_db at=10e6
  meas ac a_re find gain_re at=10e6
  let a = 10^(a_db / 20)
  echo "vga2_gain_c$code = $&a"
  echo "vga2_sign_c$code = $&a_re"
  destroy all

  foreach x @sweep_stage@
    alter vdrive dc = $x
    op
    let y = v(vop) - v(von)
    echo "point vga2_c$code $x $&y"
    destroy all
  end
end
.endc
.end
