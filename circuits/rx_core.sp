* habrix drawn core
.subckt rx_core iin ibias g1 g0 vop von nbias vdd vss vpd

* bias, 20 uA reference
* a wide diode keeps every tail within 0.1 V of saturation, because the vga tails get about 0.2 V at ss_cold
* 50 kohm and 2 pF keep reference noise out of the tails above 1.6 MHz
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=6.32 ps=9.5
xrb ibias nbias vss sky130_fd_pr__res_high_po w=0.35 l=49.3
* two units, since a mim unit is at most 30 um a side
xcb nbias vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35 m=2

* tias
* the dummy input carries 300 fF, the photodiode junction, so both tias have the same response and noise gain
* it returns to vpd, the photodiode's cathode, so ground bounce and cathode ripple reach both inputs alike
xtia iin vt vdd vss tia
xdummy din vd vdd vss tia
xcd din vpd sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* vga
xvga1 vd vt v1p v1n g1 nbias vdd vss vga1
xvga2 v1p v1n vop von g0 nbias vdd vss vga2

* loops
xreturn vd vt iin nbias vdd vss return_loop
xoffset vop von v1p v1n g1 g0 nbias vdd vss offset_loop

.ends rx_core
