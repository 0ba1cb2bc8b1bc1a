* rx_core in the flat form that extraction writes, typed in with a few capacitors
* iin 30.4 fF, din 25.5 fF, iin to vt 5 fF, din to vd 4 fF

.subckt buffer inp inn outp outn nbias vdd vss
C0 iin vss 1e-12
.ends buffer

.subckt rx_core iin ibias g1 g0 vop von nbias vdd vss vpd
X0 din vpd sky130_fd_pr__cap_mim_m3_1 l=12.2 w=12.2
X1 iin xreturn_gate xreturn_rs vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.3 ps=2.2 w=0.5 l=1
Cw0 din iin 1e-15
Cw1 din vd 4e-15
Cw2 din vss
+ 2.0e-14
Cw3 iin vt 5e-15
Cw4 iin vss 1.7e-14
Cw5 iin__1 vss 1e-15
Cw6 iin iin__1 3e-15
Cw7 iin xreturn_rs 6e-15
Cw8 vt vd 7e-15
Cw9 din vt 5e-16
Cw10 iin vd 4e-16
.ends rx_core
