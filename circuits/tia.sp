* shunt-feedback inverter tia
.subckt tia in out vdd vss

* inverter
* lvt on both sides keeps the trip point at 0.90 to 1.22 V over corners, 0.87 mA at tt
* the trip point is the vga1 input common mode, so the wide pmos lifts it for the vga1 tails at ss_cold
* 70 um rather than 64 makes up for the drop in the supply filter
* the nmos is a little long for output resistance, so the loop gain and bandwidth hold at ff, 85 C and high resistors
xmn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.18 nf=2 ad=0.96 as=1.91 pd=4.3 ps=8.6
xmp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=8 ad=10.2 as=12.7 pd=19.1 ps=27.3

* feedback resistor
* 4.6 kohm with an open-loop gain near 7 gives about 4 kohm (72 dBohm)
xrf in out vss sky130_fd_pr__res_high_po w=1.41 l=18.6

* feedback capacitor
* about 12 fF across rf damps the loop where the inverter is slow (ss_cold peaks by 1.3 dB without it)
xcf in out sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
.ends tia
