* vga stage 1, 12 dB step on g1
.subckt vga1 inp inn outp outn g1 nbias vdd vss

* loads
* 1.7 kohm carries 300 uA plus 25 uA of steering, so the stage-2 input rests near vdd - 0.55 V
* and the vga2 tails keep 50 mV above vdsat under data at ss_cold
* low enough for the wired stage-1 output pole at ss_hot
xrlp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=6.1
xrln vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=6.1

* input pair
* wide enough for moderate inversion, so the tails keep their margin when vt sits low at ss_cold
xm1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=29 as=29 pd=58 ps=58
xm2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=29 as=29 pd=58 ps=58

* split tails, 100 uA each into the sources and 200 uA each steered
* long channels for output resistance, because it shunts the degeneration
* a split tail's noise leaves the degenerated pair almost whole, so at g1 = 0 the pair runs on 100 uA
* every tail gate stays on nbias, since charging a switched tail gate pulls the shared bias down for microseconds
xmtp sp nbias vss vss sky130_fd_pr__nfet_01v8 w=86 l=1 nf=8 ad=24.9 as=24.9 pd=26 ps=26
xmtn sn nbias vss vss sky130_fd_pr__nfet_01v8 w=86 l=1 nf=8 ad=24.9 as=24.9 pd=26 ps=26
xmtpb tp nbias vss vss sky130_fd_pr__nfet_01v8 w=172 l=1 nf=16 ad=49.9 as=49.9 pd=52 ps=52
xmtnb tn nbias vss vss sky130_fd_pr__nfet_01v8 w=172 l=1 nf=16 ad=49.9 as=49.9 pd=52 ps=52

* tail steering, into the sources at g1 = 1
* 24 um takes about 7 mV at 200 uA, because the tails keep only about 60 mV above vdsat at ss_cold
xmsp tp high sp vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=13.2 ps=19.7
xmsn tn high sn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=13.2 ps=19.7

* bleeder, and the tail steering into it at g1 = 0
* the other 200 uA of each load flows through 3.3 kohm into one node that both steered tails sink,
* so their noise reaches both outputs alike
* the 3.3 kohm lowers the stage-1 impedance at g1 = 0, and the steering gain follows it
xrbp outp bp vss sky130_fd_pr__res_high_po w=1.41 l=13.1
xrbn outn bn vss sky130_fd_pr__res_high_po w=1.41 l=13.1
* 10 um switches, so that their on-resistance is a small part of the 3.3 kohm
xmbp bp low bleed vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=5.6 ps=11.2
xmbn bn low bleed vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=5.6 ps=11.2
* 12 um at the low setting, where the tails still keep 100 mV above vdsat at ss_cold (make op)
xmlp tp low bleed vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=6.6 ps=13.2
xmln tn low bleed vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=6.6 ps=13.2

* degeneration
* 1.1 kohm between the sources at g1 = 1 and 3.5 kohm at g1 = 0, sized from simulated gains
xrdp sp dp vss sky130_fd_pr__res_high_po w=1.41 l=1.14
xrdn sn dn vss sky130_fd_pr__res_high_po w=1.41 l=1.14
xrsw dp dn vss sky130_fd_pr__res_high_po w=0.69 l=4.0
* the 20 um switch keeps its on-resistance (30 to 65 ohm over corners) within 6 % of the 1.1 kohm
xmsw dp g1 dn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=12.3 ps=12.3

* capacitive degeneration
* 72 fF across the sources at g1 = 1 lifts the top of the band
* 50 fF gave 248 MHz and 72 fF 262 MHz at ff, 1.98 V, 85 C, high resistors and capacitors, extracted
* it would peak the heavily degenerated g1 = 0 setting, so it is switched out there
* two units back to back, so that each side carries one bottom plate and its substrate capacitance
xcsa csp csn sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
xcsb csn csp sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
xmcsp sp g1 csp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=5.6 ps=11.2
xmcsn sn g1 csn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=5.6 ps=11.2

* steering drive, make before break
* high = g1 or g1 delayed and low = not g1 or not g1 delayed, so both paths conduct for one slow
* inverter delay when g1 rises and two when it falls, and the tail drains never float
* g1b and g1c
xmia g1b g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpa g1b g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmib g1c g1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpb g1c g1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* delay, two inverters at 0.5 um, about 0.5 ns each at tt
xmid1 g1d g1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpd1 g1d g1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmid2 g1bd g1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpd2 g1bd g1d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* high = nand(g1b, g1bd)
* 2 um devices move each pair of switch gates in about 0.3 ns at tt (a diagnostic run of gain_change, extracted)
xmnh1 high g1b nh vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnh2 nh g1bd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmph1 high g1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmph2 high g1bd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low = nand(g1c, g1d)
xmnl1 low g1c nl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnl2 nl g1d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpl1 low g1c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpl2 low g1d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vga1
