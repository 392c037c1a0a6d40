rect_1m: rectified mean at 1 MHz and 100 mV peak
* ------------------------------------------------------------------------------
* rect_1m.sp    rectified mean at 1 MHz and 100 mV peak
* ------------------------------------------------------------------------------
.include ip/mairect.spice
.include benches/fixture.spice
.include benches/normal_mode.spice

* ------------------------------------------------------------------------------
* Carrier
* ------------------------------------------------------------------------------
.param vpk = 0.1
.param fc  = 1e6
VINP   inp_s   0   sin({vdd/2} {vpk/2}  {fc})
VINN   inn_s   0   sin({vdd/2} {-vpk/2} {fc})

.csparam vpk = {vpk}
.csparam fc = {fc}

.control
save v(outp) v(outn)
tran 2n 4u 0 2n
let vout = v(outp) - v(outn)
wrdata carrier.txt vout
echo "carrier carrier.txt $&vpk $&fc" > runs.txt
.endc
.end
