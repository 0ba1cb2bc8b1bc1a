habrix input-referred noise at every gain code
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

* no save list here, because .noise keeps no vectors when one is given
foreach code 0 1 2 3
  alterparam code = $code
  reset
  ac lin 1 10meg 10meg
  let zt10 = mag(v(outp) - v(outn))
  set zt10 = "$&zt10"

  * output noise over 1 kHz to 250 MHz, referred by the transimpedance at 10 MHz
  noise v(outp, outn) ilight dec 40 1k 250meg
  let irn = 1e9 * onoise_total / $zt10
  let outrms = 1e6 * onoise_total
  echo "irn_na_g$code = $&irn"
  echo "out_noise_uv_g$code = $&outrms"
  set irn = "$&irn"

  * input-referred density at maximum gain, for the datasheet curve
  if $code = 3
    noise v(outp, outn) ilight dec 40 1k 1g

    * noise leaves the spectrum in the plot before the integrated one
    setplot previous
    wrdata noise_g3.dat inoise_spectrum
  end
  destroy all
end

* the specification's row is read at maximum gain, the last code run
echo "irn_na = $irn"
.endc
.end
