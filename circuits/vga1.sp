* vga stage 1, 13 dB step on g1
.subckt vga1 inp inn outp outn g1 nbias vdd vss

* loads
* 1.7 kohm carries 300 uA plus 25 uA of steering, so the stage-2 input rests near vdd - 0.55 V
* and the vga2 tails keep 50 mV above vdsat under data at ss_cold
* low enough that the wired stage-1 output keeps its pole near 430 MHz at ss_hot, extracted
xrlp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=6.1
xrln vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=6.1

* input pair
* wide enough for moderate inversion, so the tails keep their margin when vt sits low at ss_cold
xm1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=29 as=29 pd=58 ps=58
xm2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=29 as=29 pd=58 ps=58

* split tails, 300 uA each
* long channels for output resistance, because it shunts the degeneration
xmtp sp nbias vss vss sky130_fd_pr__nfet_01v8 w=258 l=1 nf=24 ad=74.8 as=74.8 pd=78 ps=78
xmtn sn nbias vss vss sky130_fd_pr__nfet_01v8 w=258 l=1 nf=24 ad=74.8 as=74.8 pd=78 ps=78

* degeneration
* 1.1 kohm between the sources at g1 = 1 and 8.5 kohm at g1 = 0, sized with the tail output resistance
xrdp sp dp vss sky130_fd_pr__res_high_po w=1.41 l=1.14
xrdn sn dn vss sky130_fd_pr__res_high_po w=1.41 l=1.14
xrsw dp dn vss sky130_fd_pr__res_high_po w=0.69 l=14.6
* the 20 um switch keeps its on-resistance (30 to 65 ohm over corners) within 6 % of the 1.1 kohm
xmsw dp g1 dn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=12.3 ps=12.3

* low-gain compensation
* at g1 = 0 the tail capacitance bypasses the 8.5 kohm degeneration near 250 MHz and codes 0 and 1 peak by 5 dB
* about 100 fF across the loads, switched in while g1 is low, puts a pole on that zero
* the pmos switches conduct while g1 is low, and are wide because v1 leaves them little overdrive at ss_cold
xcl cp cn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xmcp outp g1 cp vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=9.5 ps=13.9
xmcn outn g1 cn vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=9.5 ps=13.9
.ends vga1
