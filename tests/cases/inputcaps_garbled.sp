* rx_core in the flat form that extraction writes, typed in with a value garbled on line 6
.subckt rx_core iin ibias g1 g0 vop von nbias vdd vss vpd
Cw0 din iin 1e-15
Cw1 din vd 4e-15
Cw2 din vss 2.0e-14
Cw3 iin vt 5.0e-1S
Cw4 iin vss 1.7e-14
.ends rx_core
