* rx_core in the flat form that extraction writes, typed in with a few devices for the tests
.subckt rx_core iin ibias g1 g0 vop von nbias vdd vss vpd
X0 xvga1_sp nbias vss vss sky130_fd_pr__nfet_01v8 ad=3.1 pd=11.3 as=1.6 ps=5.6 w=10.75 l=1
X1 vss nbias xvga1_sp vss sky130_fd_pr__nfet_01v8 ad=1.6 pd=5.6 as=3.1 ps=11.3 w=10.75 l=1
X2 xvga1_sn nbias vss vss sky130_fd_pr__nfet_01v8 ad=3.1 pd=11.3 as=1.6 ps=5.6 w=10.75 l=1
X3 vdd v1p vss sky130_fd_pr__res_high_po_1p41 l=6.1
X4 v1n vdd vss sky130_fd_pr__res_high_po_1p41 l=6.1
xtia iin vt vdd vss tia
.ends
.subckt buffer inp inn outp outn nbias vdd vss
X0 vdd inp outp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
.ends
