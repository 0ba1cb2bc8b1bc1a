* average-photocurrent return loop, integrator 1
.subckt return_loop sensep sensen iin nbias vdd vss

* tail bias, 1 uA
* long channels keep the ratio to the 20 uA bias diode and the tail output resistance high
* the narrow nmos sets 1 uA, a low ota gm that offsets the loop gain of the sink's 6 kohm
* both pmos are wide, so the tail keeps 128 mV over vdsat under data at ss_cold
xmb pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=7.3 ps=11
xmpt tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=7.3 ps=11

* input filter
* 50 kohm per side into the pair's gate capacitance, near 3 MHz, so the large pair does not load the tia outputs
xrfp sensep fp vss sky130_fd_pr__res_high_po w=0.35 l=48.6
xrfn sensen fn vss sky130_fd_pr__res_high_po w=0.35 l=48.6

* input pair
* 60 kohm in each source holds gm near 6 uS and gm/Itail near 6 per volt, so data at the tia output stays linear
* 160 um2 a side holds its offset sigma near 1.5 mV, because a change of g1 steps the output by about 3.4 times it
* wide for a low gate-source drop, which the tail needs at ss_cold
xrsp tail sp vss sky130_fd_pr__res_high_po w=0.35 l=60
xrsn tail sn vss sky130_fd_pr__res_high_po w=0.35 l=60
xm1 d1 fp sp vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=24.6 pd=92 ps=98
xm2 out fn sn vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=24.6 pd=92 ps=98

* mirror
* sized to sit within 35 mV of the sink gate at 20 uA at every corner, so the ota rests near balance at the nominal light
* 48 um2 a side also keeps the mirror's share of the ota offset small
xm3 d1 d1 r3 vss sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 out d1 r4 vss sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr3 r3 vss vss sky130_fd_pr__res_high_po w=0.35 l=200
xr4 r4 vss vss sky130_fd_pr__res_high_po w=0.35 l=200

* c1, 7 pF in four units
* with the ota gm and rf over rs this puts the crossover near 50 kHz at tt
xc1 out vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6 m=4

* sink
* the gate resistor doubles as the loop-gain test point
xrg out gate vss sky130_fd_pr__res_high_po w=0.35 l=9.08
* lvt and wide for a low gate-source drop at 60 uA, three times the nominal light, and a short climb for c1 at power-up
* it still rests 0.17 V above the ota's lowest output in the dark at ff_hot
xms iin gate rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=20 ad=2.9 as=2.9 pd=16 ps=16
* 6 kohm drops 0.35 V at 60 uA and keeps the gate 0.14 V inside the ota range at ss_hot, while 10 kohm runs the ota out near 40 uA
* any lower raises the sink noise (4kT/rs) and the loop gain (rf over rs) for range that is not needed
xrs rs vss vss sky130_fd_pr__res_high_po w=0.35 l=5.07
.ends return_loop
