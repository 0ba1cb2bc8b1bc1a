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
xtia iin vt vtia vss tia
xdummy din vd vtia vss tia
xcd din vpd sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
* an idle copy of the return loop's sink gives din the drain capacitance that the sink puts on iin
xmsd din vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=20 ad=2.9 as=2.9 pd=16 ps=16

* tia supply filter, about 3 ns
* the inputs sit at the trip point, which follows the supply by about 0.55, and the dummy's mim
* differs from the photodiode by 12 % at the cap corners, so supply ripple is cut before it reaches them
* 24 ohm of body, about 35 ohm with the end contacts that the kit's model leaves out, drops 18 to 26 mV at ss_cold,
* where the vga1 tails have the least headroom
xrsupply vdd vtia sky130_fd_pr__res_generic_po w=10 l=5
* about 120 pF of gate oxide, four times denser than mim
* 20 um channels keep the finger count, and with it the simulation time, low, for about 8 ohm of channel resistance
xcsupply vss vtia vss vss sky130_fd_pr__nfet_01v8 w=176 l=20 nf=8 m=4 ad=25.5 as=31.9 pd=96 ps=120

* supply decoupling, about 120 pF
* with the package's 1 nH a pin a neighbour's 400 MHz edges ring near 800 MHz, and both inputs follow
* the rings against the board, so a dummy mim 12 % off the photodiode would turn them into signal
xcdecouple vss vdd vss vss sky130_fd_pr__nfet_01v8 w=176 l=20 nf=8 m=4 ad=25.5 as=31.9 pd=96 ps=120

* vga
xvga1 vd vt v1p v1n g1 nbias vdd vss vga1
xvga2 v1p v1n vop von g0 nbias vdd vss vga2

* loops
xreturn vd vt iin nbias vdd vss return_loop
xoffset vop von v1p v1n g1 g0 nbias vdd vss offset_loop

.ends rx_core
