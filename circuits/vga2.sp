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

* split tails, 125 uA each always and 175 uA more at g0 = 1
* long channels for output resistance, because it shunts the degeneration
* at g0 = 0 the tails set the output noise floor of code 0, so the pair runs on 125 uA there
xmtp sp nbias vss vss sky130_fd_pr__nfet_01v8 w=107.5 l=1 nf=10 ad=31.2 as=31.2 pd=32.5 ps=32.5
xmtn sn nbias vss vss sky130_fd_pr__nfet_01v8 w=107.5 l=1 nf=10 ad=31.2 as=31.2 pd=32.5 ps=32.5
xmtpb sp tailg vss vss sky130_fd_pr__nfet_01v8 w=150.5 l=1 nf=14 ad=43.6 as=43.6 pd=45.5 ps=45.5
xmtnb sn tailg vss vss sky130_fd_pr__nfet_01v8 w=150.5 l=1 nf=14 ad=43.6 as=43.6 pd=45.5 ps=45.5

* tail gate, nbias at g0 = 1 and vss at g0 = 0
* minimum switches, since the gate draws no current and g0 is static
xmtg nbias g0 tailg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmto tailg g0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bleeder
* at g0 = 0 the other 175 uA of each load flows through 4 kohm into one common sink,
* whose noise reaches both outputs alike
* the 4 kohm lowers the output impedance by 1.45 times at g0 = 0, part of the step
xrbp outp bp vss sky130_fd_pr__res_high_po w=1.41 l=16.2
xrbn outn bn vss sky130_fd_pr__res_high_po w=1.41 l=16.2
* 10 um switches, so that their on-resistance is a small part of the 4 kohm
xmbp bp g0b bleed vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.2 ps=11.6
xmbn bn g0b bleed vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.2 ps=11.6
* the sink is twice a switched tail and carries what both of them leave
* it sits near 0.18 V at ss_cold, 86 mV clear of its vdsat
xmk bleed nbias vss vss sky130_fd_pr__nfet_01v8 w=301 l=1 nf=28 ad=87.3 as=87.3 pd=91 ps=91

* degeneration
* 1.05 kohm between the sources at g0 = 1 and 1.65 kohm at g0 = 0, sized from simulated gains
xrdp sp dp vss sky130_fd_pr__res_high_po w=1.41 l=1.07
xrdn sn dn vss sky130_fd_pr__res_high_po w=1.41 l=1.07
xrsw dp dn vss sky130_fd_pr__res_high_po w=1.41 l=1.4
* the 20 um switch shorts the 0.6 kohm segment with 30 to 65 ohm, as in vga1
xmsw dp g0 dn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=12.3 ps=12.3

* capacitive degeneration
* 72 fF across the sources at g0 = 1, switched out at g0 = 0 as in vga1
xcs csp csn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xmcsp sp g0 csp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=5.6 ps=11.2
xmcsn sn g0 csn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=5.6 ps=11.2

* g0 inverter, minimum size since g0 is static
xmin g0b g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip g0b g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends vga2
