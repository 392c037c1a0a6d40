rect_lin: rectified mean against amplitude at 1 MHz
* ------------------------------------------------------------------------------
* rect_lin.sp    rectified mean at 10 to 200 mV peak
* ------------------------------------------------------------------------------
.include ip/mairect.spice
.include benches/fixture.spice
.include benches/normal_mode.spice

* ------------------------------------------------------------------------------
* Carrier
* ------------------------------------------------------------------------------
.param vpk = 0.01
.param fc  = 1e6
VINP   inp_s   0   sin({vdd/2} {vpk/2}  {fc})
VINN   inn_s   0   sin({vdd/2} {-vpk/2} {fc})

* ------------------------------------------------------------------------------
* Five amplitudes, each two settling and two measured periods
* ------------------------------------------------------------------------------
.control
save v(outp) v(outn)
echo "" > runs.txt
let step = 0
foreach peak 0.01 0.025 0.05 0.1 0.2
  let step = step + 1
  alterparam vpk = $peak
  reset
  tran 2n 4u 0 2n
  let vout = v(outp) - v(outn)
  wrdata amplitude_$&step vout
  echo "amplitude_$&step amplitude_$&step $peak 1e6" >> runs.txt
end
.endc
.end
