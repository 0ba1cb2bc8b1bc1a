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

* split tails, 100 uA each always and 200 uA more at g1 = 1
* long channels for output resistance, because it shunts the degeneration
* a split tail's noise leaves the degenerated pair almost whole, so at g1 = 0 the pair runs on 100 uA
xmtp sp nbias vss vss sky130_fd_pr__nfet_01v8 w=86 l=1 nf=8 ad=24.9 as=24.9 pd=26 ps=26
xmtn sn nbias vss vss sky130_fd_pr__nfet_01v8 w=86 l=1 nf=8 ad=24.9 as=24.9 pd=26 ps=26
xmtpb sp tailg vss vss sky130_fd_pr__nfet_01v8 w=172 l=1 nf=16 ad=49.9 as=49.9 pd=52 ps=52
xmtnb sn tailg vss vss sky130_fd_pr__nfet_01v8 w=172 l=1 nf=16 ad=49.9 as=49.9 pd=52 ps=52

* tail gate, nbias at g1 = 1 and vss at g1 = 0
* minimum switches, since the gate draws no current and g1 is static
xmtg nbias g1 tailg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmto tailg g1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bleeder
* at g1 = 0 the other 200 uA of each load flows through 3.3 kohm into one common sink,
* whose noise reaches both outputs alike
* the 3.3 kohm lowers the stage-1 impedance by 1.5 times at g1 = 0, and the offset loop's crossover with it
xrbp outp bp vss sky130_fd_pr__res_high_po w=1.41 l=13.1
xrbn outn bn vss sky130_fd_pr__res_high_po w=1.41 l=13.1
* 10 um switches, so that their on-resistance is a small part of the 3.3 kohm
xmbp bp g1b bleed vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.2 ps=11.6
xmbn bn g1b bleed vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.2 ps=11.6
* the sink is twice a switched tail and carries what both of them leave
* it sits near 0.2 V at ss_cold, 0.1 V clear of its vdsat
xmk bleed nbias vss vss sky130_fd_pr__nfet_01v8 w=344 l=1 nf=32 ad=99.8 as=99.8 pd=104 ps=104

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
xcs csp csn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xmcsp sp g1 csp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=5.6 ps=11.2
xmcsn sn g1 csn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=5.6 ps=11.2

* low-gain compensation
* at g1 = 0 the tail capacitance bypasses the degeneration, and codes 0 and 1 peak
* about 50 fF across the loads, switched in while g1 is low, puts a pole on that zero
* the pmos switches conduct while g1 is low, and 15 um loads v1 little at g1 = 1
xcl cp cn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xmcp outp g1 cp vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=3 ad=2.2 as=2.9 pd=5 ps=7
xmcn outn g1 cn vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=3 ad=2.2 as=2.9 pd=5 ps=7

* g1 inverter, minimum size since g1 is static
xmin g1b g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip g1b g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends vga1
