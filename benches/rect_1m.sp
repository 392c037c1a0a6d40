rect_1m: rectified mean at 1 MHz and 100 mV peak
* ------------------------------------------------------------------------------
* rect_1m.sp    rectified mean at 1 MHz and 100 mV peak
* ------------------------------------------------------------------------------
.include ip/mairect.spice
.include benches/fixture.spice

* ------------------------------------------------------------------------------
* Carrier and normal-mode selects
* ------------------------------------------------------------------------------
.param vpk = 0.1
.param fc  = 1e6
VINP   inp_s   0   sin({vdd/2} {vpk/2}  {fc})
VINN   inn_s   0   sin({vdd/2} {-vpk/2} {fc})
XTN    sel_norm vddd 0 sg13g2_tiehi
XTP    sel_pos  vddd 0 sg13g2_tielo
XTM    sel_neg  vddd 0 sg13g2_tielo
XTZ    sel_zero vddd 0 sg13g2_tielo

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
