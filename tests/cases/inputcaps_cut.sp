* rx_core in the flat form that extraction writes, typed in with a few capacitors and cut short before its end
.subckt rx_core iin ibias g1 g0 vop von nbias vdd vss vpd
Cw0 din iin 1e-15
Cw1 din vd 4e-15
Cw2 din vss 2.0e-14
Cw3 iin vt 5e-15
