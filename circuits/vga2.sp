* vga stage 2, 6.7 dB step on g0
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

* split tails, 125 uA each into the sources and 175 uA each steered
* long channels for output resistance, because it shunts the degeneration
* at g0 = 0 the tails set the output noise floor of code 0, so the pair runs on 125 uA there
* every tail gate stays on nbias, as in vga1
xmtp sp nbias vss vss sky130_fd_pr__nfet_01v8 w=107.5 l=1 nf=10 ad=31.2 as=31.2 pd=32.5 ps=32.5
xmtn sn nbias vss vss sky130_fd_pr__nfet_01v8 w=107.5 l=1 nf=10 ad=31.2 as=31.2 pd=32.5 ps=32.5
xmtpb tp nbias vss vss sky130_fd_pr__nfet_01v8 w=150.5 l=1 nf=14 ad=43.6 as=43.6 pd=45.5 ps=45.5
xmtnb tn nbias vss vss sky130_fd_pr__nfet_01v8 w=150.5 l=1 nf=14 ad=43.6 as=43.6 pd=45.5 ps=45.5

* tail steering, into the sources at g0 = 1
* 16 um takes 11 to 16 mV at 175 uA, where these tails keep at least 86 mV above vdsat
xmsp tp high sp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.7
xmsn tn high sn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.7

* bleeder, and the tail steering into it at g0 = 0
* the other 175 uA of each load flows through 4 kohm into one node that both steered tails sink,
* so their noise reaches both outputs alike
* the 4 kohm lowers the output impedance by 1.45 times at g0 = 0, part of the step
xrbp outp bp vss sky130_fd_pr__res_high_po w=1.41 l=16.2
xrbn outn bn vss sky130_fd_pr__res_high_po w=1.41 l=16.2
* 10 um switches, so that their on-resistance is a small part of the 4 kohm
xmbp bp low bleed vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=5.6 ps=11.2
xmbn bn low bleed vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=5.6 ps=11.2
* 12 um as in vga1, which leaves these tails 68 mV above vdsat at code 2, ss_cold (make op)
xmlp tp low bleed vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=6.6 ps=13.2
xmln tn low bleed vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=6.6 ps=13.2

* degeneration
* 1.05 kohm between the sources at g0 = 1 and 1.65 kohm at g0 = 0, sized from simulated gains
xrdp sp dp vss sky130_fd_pr__res_high_po w=1.41 l=1.07
xrdn sn dn vss sky130_fd_pr__res_high_po w=1.41 l=1.07
xrsw dp dn vss sky130_fd_pr__res_high_po w=1.41 l=1.4
* the 20 um switch shorts the 0.6 kohm segment with 30 to 65 ohm, as in vga1
xmsw dp g0 dn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=12.3 ps=12.3

* capacitive degeneration
* 72 fF across the sources at g0 = 1, switched out at g0 = 0 as in vga1
* two units back to back, so that each side carries one bottom plate and its substrate capacitance
xcsa csp csn sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
xcsb csn csp sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
xmcsp sp g0 csp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=5.6 ps=11.2
xmcsn sn g0 csn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=5.6 ps=11.2

* steering drive, make before break
* high = g0 or g0 delayed and low = not g0 or not g0 delayed, so both paths conduct for one slow
* inverter delay when g0 rises and two when it falls, and the tail drains never float
* g0b and g0c
xmia g0b g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpa g0b g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmib g0c g0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpb g0c g0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* delay, two inverters at 0.5 um, about 0.5 ns each at tt
xmid1 g0d g0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpd1 g0d g0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmid2 g0bd g0d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpd2 g0bd g0d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* high = nand(g0b, g0bd)
* 2 um devices move each pair of switch gates in about 0.3 ns at tt (a diagnostic run of gain_change, extracted)
xmnh1 high g0b nh vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnh2 nh g0bd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmph1 high g0b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmph2 high g0bd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low = nand(g0c, g0d)
xmnl1 low g0c nl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnl2 nl g0d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpl1 low g0c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpl2 low g0d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vga2
