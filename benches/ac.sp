habrix transimpedance against frequency at every gain code
.include circuits/buffer.sp
.include benches/photodiode.sp
.include benches/fixture.sp
.param code=0
xfixture vdd ibias g1 g0 outp outn fixture code={code}
ilight 0 anode dc 20u ac 1
xphoto anode iin 0 photodiode
xcore iin ibias g1 g0 vop von nbias vdd 0 0 rx_core
xbuffer vop von outp outn nbias vdd 0 buffer
.control
* a failed operating point must stop the run, not fall back to a transient one
optran 1 1 1 0 0 0
save outp outn

* every plot is destroyed before the next code, so a measure that fails finds no old value and voids the run
foreach code 0 1 2 3
  alterparam code = $code
  reset
  ac dec 40 100 10g
  let zt = db(v(outp) - v(outn))
  wrdata zt_g{$code}.dat zt
  meas ac zt10 find zt at=10e6
  let zn = zt - zt10

  * corners on either side of 10 MHz, the first fall above it and the last rise below it
  meas ac fhigh when zn=-3 fall=1 from=10e6
  meas ac flow when zn=-3 rise=last to=10e6
  let fk = flow / 1e3
  let bw = fhigh / 1e6
  echo "f_low_khz_g$code = $&fk"
  echo "bw_mhz_g$code = $&bw"
  meas ac peak max zn from=10e6 to=10e9
  echo "peak_db_g$code = $&peak"
  echo "zt_db_g$code = $&zt10"
  set zt_g$code = "$&zt10"

  if $code = 3
    meas ac zt1 find zt at=1e6
    meas ac zt100 find zt at=100e6
    echo "zt_db_1mhz_g3 = $&zt1"
    echo "zt_db_100mhz_g3 = $&zt100"
  end
  destroy all
end

* steps at 10 MHz
let span = $zt_g3 - $zt_g0
let step1 = $zt_g1 - $zt_g0
let step2 = $zt_g2 - $zt_g1
let step3 = $zt_g3 - $zt_g2
echo "span_db = $&span"
echo "step_db_1 = $&step1"
echo "step_db_2 = $&step2"
echo "step_db_3 = $&step3"
.endc
.end
