habrix phase margins of the return and offset loops, and tia peaking
.include benches/photodiode.sp
.include benches/fixture.sp
.param gain=3
xfixture vdd ibias g1 g0 outp outn fixture code={gain}
ilight 0 anode dc 20u ac 0
xphoto anode iin 0 photodiode
xcore iin ibias g1 g0 vop von nbias vdd 0 0 rx_core
xbuffer vop von outp outn nbias vdd 0 buffer

* loop probes at the gate resistors
* a current from out into gate across xrg is a series voltage source of that current times r (norton)
ireturnv xcore.xreturn.out xcore.xreturn.gate dc 0 ac 0
ireturni 0 xcore.xreturn.gate dc 0 ac 0
ioffsetv xcore.xoffset.out xcore.xoffset.gate dc 0 ac 0
ioffseti 0 xcore.xoffset.gate dc 0 ac 0

.control
* a failed operating point must stop the run, not fall back to a transient one
optran 1 1 1 0 0 0
unset units
set wr_singlescale
save xcore.vt xcore.xreturn.out xcore.xreturn.gate xcore.xoffset.out xcore.xoffset.gate

* tia peaking
alter @ilight[acmag] = 1
ac dec 100 10meg 10g
let tia = db(v(xcore.vt))
let peak = vecmax(tia) - tia[0]
echo "tia_peak_db = $&peak"
alter @ilight[acmag] = 0

* probes are named in full and picked by weight, because signoff maps only literal names onto the extracted nets
set second = 0
foreach loop return offset

  * current injection into the gate
  alter @i{$loop}i[acmag] = 1
  ac dec 100 1 10g
  alter @i{$loop}i[acmag] = 0
  let gate = (1 - $second) * v(xcore.xreturn.gate) + $second * v(xcore.xoffset.gate)
  let out = (1 - $second) * v(xcore.xreturn.out) + $second * v(xcore.xoffset.out)
  let drop = gate - out
  set injected = $curplot

  * voltage injection
  alter @i{$loop}v[acmag] = 1
  ac dec 100 1 10g
  alter @i{$loop}v[acmag] = 0

  * loop gain
  * at 1 Hz the gate takes a negligible share of the injected current, so the drop across xrg gives r.
  * with unit currents, 1/(1 + t) = 1 + (vgate_v - vgate_i + vout_i)/r (tian, or middlebrook's double injection).
  let r = real({$injected}.drop[0])
  let gate = (1 - $second) * v(xcore.xreturn.gate) + $second * v(xcore.xoffset.gate)
  let n = gate - {$injected}.drop
  let t = -n / (r + n)
  let mag = db(t)
  let logf = log10(real(frequency))

  * phase from the lowest frequency
  * a negative-feedback loop starts lagging by 0 to 180 degrees, so a leading start means the sign is wrong
  let phase = cph(t) * 180 / pi
  if phase[0] > 0
    let phase = phase - 360
  end

  * curve for the datasheet
  * written beside the deck, because tests/loops.test runs its copies from the project root
  wrdata $inputdir/loop_{$loop}.dat mag phase

  * worst unity-gain crossing
  let last = length(mag) - 1
  if mag[0] > 0 & mag[last] < 0
    let k = 0
    let pm = 1e99
    while k < last
      if (mag[k] >= 0 & mag[k+1] < 0) | (mag[k] < 0 & mag[k+1] >= 0)
        let w = mag[k] / (mag[k] - mag[k+1])
        let margin = 180 + phase[k] + w * (phase[k+1] - phase[k])
        if margin < pm
          let pm = margin
          let fc = 10 ^ (logf[k] + w * (logf[k+1] - logf[k])) / 1e3
        end
      end
      let k = k + 1
    end
    echo "pm_{$loop}_deg = $&pm"
    echo "fc_{$loop}_khz = $&fc"
  else
    echo "error: the $loop loop gain does not cross unity between 1 Hz and 10 GHz"
  end
  set second = 1
end
.endc
.end
