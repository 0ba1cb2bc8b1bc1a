* source-follower output buffer
.subckt buffer inp inn outp outn nbias vdd vss

* followers
* wide and at half the vga tail current for a low gate-source drop, so the tails stay saturated at ss_cold
* 150 uA still slews 200 fF at 0.75 V/ns, 2.5 times the fastest output edge at code 3
xm1 vdd inp outp vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=34.8 as=34.8 pd=69.8 ps=69.8
xm2 vdd inn outn vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=34.8 as=34.8 pd=69.8 ps=69.8

* tails, 150 uA each
* half the vga tail at the same length, so one bias serves both
xmtp outp nbias vss vss sky130_fd_pr__nfet_01v8 w=129 l=1 nf=12 ad=37.4 as=37.4 pd=39.3 ps=39.3
xmtn outn nbias vss vss sky130_fd_pr__nfet_01v8 w=129 l=1 nf=12 ad=37.4 as=37.4 pd=39.3 ps=39.3

* wire from the core, estimated
cwirep inp vss 20f
cwiren inn vss 20f
.ends buffer
