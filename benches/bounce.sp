habrix ground bounce at code 3, referred to the input
.include benches/photodiode.sp
.include benches/fixture.sp
xfixture vdd ibias g1 g0 outp outn fixture code=3
ilight 0 anode dc 20u ac 1
xphoto anode iin 0 photodiode
xcore iin ibias g1 g0 vop von nbias chipvdd chipvss 0 rx_core
xbuffer vop von outp outn nbias chipvdd chipvss buffer

* package, 1 nH and 0.2 ohm on each supply pin, the fixture's 0.2 ohm on vdd among them
lvdd vdd chipvdd 1n
lvss chipvss vssbond 1n
rvss vssbond 0 0.2
cdecouple chipvdd chipvss 20p

* output stage of a neighbour, 0.27 pC drawn every 2.5 ns
iedges chipvdd chipvss dc 0 pulse(0 5.4m 1n 10p 10p 40p 2.5n)

.control
* a failed operating point must stop the run, not fall back to a transient one
optran 1 1 1 0 0 0
save outp outn
ac lin 1 10meg 10meg
let zt = mag(v(outp) - v(outn))
set zt = "$&zt"

* the package rang for about 10 ns with 20 pF alone, so the movement is read from 50 ns on, once it repeats every period
tran 5p 76n 0 5p
let out = v(outp) - v(outn)
meas tran highest max out from=51n to=76n
meas tran lowest min out from=51n to=76n
let pp = 1e3 * (highest - lowest)
let input = 1e3 * pp / $zt
echo "bounce_mv = $&pp"
echo "bounce_ua = $&input"
.endc
.end
