* average-photocurrent return loop, integrator 1
.subckt return_loop sensep sensen iin nbias vdd vss

* tail bias, 2 uA
* long channels keep the ratio to the 20 uA bias diode and the tail output resistance high
* both pmos are wide, so a vdsat near 90 mV leaves the tail saturated under data at ss_cold
xmb pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=7.3 ps=11
xmpt tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=7.3 ps=11

* input filter
* 50 kohm per side into the pair's gate capacitance, near 3 MHz, so the large pair does not load the tia outputs
xrfp sensep fp vss sky130_fd_pr__res_high_po w=0.35 l=48.6
xrfn sensen fn vss sky130_fd_pr__res_high_po w=0.35 l=48.6

* input pair
* 45 kohm in each source holds gm near 11 uS and gm/Itail near 5 per volt, so data at the tia output stays linear
* 160 um2 a side holds its offset sigma near 1.5 mV, because a change of g1 steps the output by about 3.4 times it
* wide for a low gate-source drop, which the tail needs at ss_cold
xrsp tail sp vss sky130_fd_pr__res_high_po w=0.35 l=44.5
xrsn tail sn vss sky130_fd_pr__res_high_po w=0.35 l=44.5
xm1 d1 fp sp vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=24.6 pd=92 ps=98
xm2 out fn sn vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=24.6 pd=92 ps=98

* mirror
* a sink finger's w/l over 20 times its resistor, so the ota rests near balance at the sink gate voltage
* 36 times the finger's area took the ota offset sigma from 3.5 to 3.0 mV (ss_cold, schematic)
xm3 d1 d1 r3 vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm4 out d1 r4 vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr3 r3 vss vss sky130_fd_pr__res_high_po w=0.35 l=200
xr4 r4 vss vss sky130_fd_pr__res_high_po w=0.35 l=200

* c1, 7 pF in four units
* with the ota gm and rf over rs this puts the crossover near 50 kHz at tt
xc1 out vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6 m=4

* sink
* the gate resistor doubles as the loop-gain test point
* 10 kohm drops 0.2 V at 20 uA, which sets the loop gain by rf over rs and cuts the sink noise
xrg out gate vss sky130_fd_pr__res_high_po w=0.35 l=9.08
xms iin gate rs vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=20 ad=1.45 as=1.45 pd=11 ps=11
xrs rs vss vss sky130_fd_pr__res_high_po w=0.35 l=9.08
.ends return_loop
