* vga offset loop, integrator 2 with its gain tracking ahead of c2
.subckt offset_loop sensep sensen injp injn g1 g0 nbias vdd vss

* input filter
* 80 kohm per side into 1 pF across puts the differential pole at 1 MHz, so live data stays inside the ota linear range
xrfp sensep fp vss sky130_fd_pr__res_high_po w=0.35 l=79.4
xrfn sensen fn vss sky130_fd_pr__res_high_po w=0.35 l=79.4
xcf fp fn sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* ota tail, 5 uA
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6

* input pair
* 22 kohm in each source sets gm near 20 uS and gm/Itail near 4 per volt at g0 = 0
* at g0 = 1 another 47 kohm cuts gm by 2.16 times as stage 2 gains as much, so the loop gain holds
* the tracking acts ahead of c2, so the correction that c2 holds stays right when g0 changes
xrsp ap sp vss sky130_fd_pr__res_high_po w=0.35 l=22
xrsn an sn vss sky130_fd_pr__res_high_po w=0.35 l=22
xrxp tail ap vss sky130_fd_pr__res_high_po w=0.35 l=50
xrxn tail an vss sky130_fd_pr__res_high_po w=0.35 l=50
* 1 um switches, whose on-resistance adds to the 22 kohm that stays in, and the gm above includes it
xmxp tail g0b ap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxn tail g0b an vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1 d1 fp sp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=5.16 ps=10.3
xm2 out fn sn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=5.16 ps=10.3

* mirror
* weak inversion with 40 kohm sources keeps the reference near vdd - 0.65 V and the mirror offset no larger than the pair's
xr3 vdd r3 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xr4 vdd r4 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xm3 d1 d1 r3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=7.3 ps=11
xm4 out d1 r4 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=7.3 ps=11

* c2, 16 pF to vdd in nine units, since a mim unit is at most 30 um a side
* with the ota gm and the steering gain this puts the crossover at 57 kHz at every code at tt
* tied to vdd so the integrator powers up near its reference
xc2 out vdd sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8 m=9

* reference diode
* a copy of the mirror diode on its own half-tail current, so the reference carries no signal
xmr ref nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr5 vdd r5 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xm5 ref ref r5 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=7.3 ps=11
* 150 kohm into 1.8 pF keeps the noise of xmr and xm5 off the steering gate above 600 kHz
xrr ref refg vss sky130_fd_pr__res_high_po w=0.35 l=150
xcr refg vdd sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8

* steering pair, 25 uA a side
* 2/gm is about 4.7 kohm in weak inversion, beside 1.2 kohm of degeneration at g1 = 0 and 3.2 kohm at g1 = 1
* the gate resistor doubles as the loop-gain test point
xrg out gate vss sky130_fd_pr__res_high_po w=0.35 l=9.08
* 1 pF to vdd makes the gate follow supply ripple as refg does through xcr, because the gate's wiring
* to vss behind xrg lagged by 0.2 rad at 100 MHz and the steering pair put the difference on the stage-1 loads
xcg gate vdd sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xms1 injp gate ss1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=11.16
xms2 injn refg ss2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=11.16
xmt1 ss1 nbias vss vss sky130_fd_pr__nfet_01v8 w=19 l=0.5 nf=2 ad=2.76 as=5.51 pd=10.1 ps=20.2
xmt2 ss2 nbias vss vss sky130_fd_pr__nfet_01v8 w=19 l=0.5 nf=2 ad=2.76 as=5.51 pd=10.1 ps=20.2

* gain tracking
* at g1 = 0 the vga1 bleeder lowers the stage-1 impedance by 1.35 times, and the switch raises the
* steering gain by as much, so a voltage on c2 makes the same correction at every code
xrda ss1 da vss sky130_fd_pr__res_high_po w=1.41 l=2.6
xrdb ss2 db vss sky130_fd_pr__res_high_po w=1.41 l=2.6
xrdt da db vss sky130_fd_pr__res_high_po w=0.69 l=4.3
xmsw da g1b db vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pin inverters
xmin1 g1b g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip1 g1b g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmin0 g0b g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip0 g0b g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends offset_loop
