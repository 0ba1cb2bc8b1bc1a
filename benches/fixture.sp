* supply, bias reference, gain pins and output loads of every testbench
.subckt fixture vdd ibias g1 g0 outp outn code=3 ramp=0 ripple=0
.param start={ramp > 0 ? 0 : 1} rise={max(ramp, 1e-9)}
.param g1level={vdd*floor(code/2)} g0level={vdd*(code-2*floor(code/2))}
xsupplies vdd ibias outp outn supplies ramp={ramp} ripple={ripple}

* gain pins through 1 kohm, static once the supply is up
vg1 g1source 0 dc {g1level} pwl(0 {start*g1level} {rise} {g1level})
vg0 g0source 0 dc {g0level} pwl(0 {start*g0level} {rise} {g0level})
rg1 g1source g1 1k
rg0 g0source g0 1k
.ends fixture

* the fixture without its gain pins, for testbenches that drive them
.subckt supplies vdd ibias outp outn ramp=0 ripple=0
.param start={ramp > 0 ? 0 : 1} rise={max(ramp, 1e-9)}

* supply, 0.2 ohm of package and regulator
vsupply vsource 0 dc {vdd} ac {ripple} pwl(0 {start*vdd} {rise} {vdd})
rsupply vsource vdd 0.2

* bias reference, a 20 uA mirror output of 10 Mohm and 0.2 pF
iref vdd ibias dc 20u pwl(0 {start*20u} {rise} 20u)
rref vdd ibias 10meg
cref ibias 0 0.2p

* outputs
cloadp outp 0 200f
cloadn outn 0 200f
.ends supplies

* gain pins stepped through 1 kohm: code 3 to 0 at first, back to 3 a hold later, then g0 alone to code 2
.subckt gainsteps g1 g0 first=0.5u hold=8u
.param edge=100p
vg1 g1source 0 dc {vdd} pwl(0 {vdd} {first} {vdd} {first+edge} 0 {first+hold} 0 {first+hold+edge} {vdd})
vg0 g0source 0 dc {vdd} pwl(0 {vdd} {first} {vdd} {first+edge} 0 {first+hold} 0 {first+hold+edge} {vdd}
+ {first+2*hold} {vdd} {first+2*hold+edge} 0)
rg1 g1source g1 1k
rg0 g0source g0 1k

.ends gainsteps
