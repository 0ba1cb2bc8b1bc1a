habrix model characterisation, return integrator and sink with the loop open
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.sp
xfixture vdd ibias g1 g0 outp outn fixture code=@CODE@
xcore iin ibias g1 g0 vop von nbias vdd 0 0 rx_core
xbuffer vop von outp outn nbias vdd 0 buffer

* tia input and outputs held at rest, dummy output swept about its rest voltage
vt xcore.vt 0 dc @rest_vt@
vdbase dbase 0 dc @rest_vd@
vd xcore.vd dbase dc 0
vin iin 0 dc @rest_iin@

* integrators held at rest
vreturn xcore.xreturn.out 0 dc @rest_return_out@ ac 1
voffset xcore.xoffset.out 0 dc @rest_offset_out@

.control
save vreturn#branch vin#branch

* c1 and the ota output conductance from the current into the held integrator node
ac lin 1 10e3 10e3
let c1 = -imag(i(vreturn)) / (2 * pi * 10e3)
let conductance = -real(i(vreturn))
echo "c1_farad = $&c1"
echo "return_siemens = $&conductance"
destroy all

* ota current against input, then against output at both extremes of input
foreach x @sweep_ota@
  alter vd dc = $x
  op
  let y = i(vreturn)
  echo "point return_ota $x $&y"
  destroy all
end

* the sink current comes out of the held tia input
foreach drive 0.25 -0.25
  alter vd dc = $drive
  foreach x @sweep_integrator@
    alter vreturn dc = $x
    op
    let y = i(vreturn)
    let sink = -i(vin)
    echo "point return_window$drive $x $&y"
    echo "point sink$drive $x $&sink"
    destroy all
  end
end
.endc
.end
