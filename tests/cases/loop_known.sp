* loop with a test point between integrator and gate
* t(s) = sign gm gf rf / ((1 + s rf cf) ((s c + 1/ro) (1 + s r cg) + s cg))
.subckt known_loop vss sign=1 gm=1u c=1p ro=1meg r=10k cg=1p gf=1m rf=1k cf=1p
gota out vss sense vss {sign*gm}
cint out vss {c}
rleak out vss {ro}
rg out gate {r}
cgate gate vss {cg}
gfwd vss sense gate vss {gf}
rsense sense vss {rf}
csense sense vss {cf}
.ends known_loop

* tia, second-order low pass from iin to vt
* ret_*, off_* and tia_* are left undefined here, because tests/loops.test
* sets them with .param lines for each run
.subckt rx_core iin ibias g1 g0 vop von nbias vdd vss vpd
rin iin vss 1k
etia drive vss iin vss 1
ltia drive mid {tia_l}
rtia mid vt {tia_r}
ctia vt vss {tia_c}
xreturn vss known_loop sign={ret_sign} gm={ret_gm} c={ret_c} ro={ret_ro} r={ret_r} cg={ret_cg} gf={ret_gf} rf={ret_rf} cf={ret_cf}
xoffset vss known_loop sign={off_sign} gm={off_gm} c={off_c} ro={off_ro} r={off_r} cg={off_cg} gf={off_gf} rf={off_rf} cf={off_cf}
rbias ibias vss 1k
rg1 g1 vss 1k
rg0 g0 vss 1k
rvop vop vss 1k
rvon von vss 1k
rnbias nbias vss 1k
rvdd vdd vss 1k
rvpd vpd vss 1k
.ends rx_core

* stand-ins for the bench includes and the cells
.subckt buffer inp inn outp outn nbias vdd vss
routp outp vss 1k
routn outn vss 1k
.ends buffer

.subckt photodiode anode iin cathode
rpd anode iin 1
.ends photodiode

.subckt fixture vdd ibias g1 g0 outp outn code=3
rvdd vdd 0 1k
.ends fixture
