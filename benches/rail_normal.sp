rail_normal: rectified mean at 1 MHz with the test pins at opposite rails
* ------------------------------------------------------------------------------
* rail_normal.sp    normal mode with TSTP on VSS and TSTN on VDD
* ------------------------------------------------------------------------------
.include ip/mairect.spice
.include benches/fixture.spice
.include benches/normal_mode.spice

* ------------------------------------------------------------------------------
* Test pins tied off, as on a board
* ------------------------------------------------------------------------------
.param tstp_level = 0
.param tstn_level = {vdd}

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
