* vga stage 2, 6.5 dB step on g0
.subckt vga2 inp inn outp outn g0 nbias vdd vss

* loads
* 1.8 kohm leaves the buffer tails 50 mV above vdsat under data at ss_cold, and keeps the wired output pole high
* it still drops 0.45 V at the low resistor corner, which keeps integrator 2 inside its window
xrlp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=6.46
xrln vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=6.46

* input pair
* wide for the same reason as in vga1, since stage 1 drops 0.75 V at ss_cold
xm1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=29 as=29 pd=58 ps=58
xm2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=29 as=29 pd=58 ps=58

* split tails, 300 uA each
* long channels for output resistance, because it shunts the degeneration
xmtp sp nbias vss vss sky130_fd_pr__nfet_01v8 w=258 l=1 nf=24 ad=74.8 as=74.8 pd=78 ps=78
xmtn sn nbias vss vss sky130_fd_pr__nfet_01v8 w=258 l=1 nf=24 ad=74.8 as=74.8 pd=78 ps=78

* degeneration
* 1.05 kohm between the sources at g0 = 1 and 3.1 kohm at g0 = 0
xrdp sp dp vss sky130_fd_pr__res_high_po w=1.41 l=1.07
xrdn sn dn vss sky130_fd_pr__res_high_po w=1.41 l=1.07
xrsw dp dn vss sky130_fd_pr__res_high_po w=0.69 l=3.26
* the 20 um switch keeps its on-resistance (30 to 65 ohm over corners) within 6 % of the 1.05 kohm
xmsw dp g0 dn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=12.3 ps=12.3
.ends vga2
