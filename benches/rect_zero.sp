rect_zero: differential output with both inputs at VCM
* ------------------------------------------------------------------------------
* rect_zero.sp    zero-input differential output
* ------------------------------------------------------------------------------
.include ip/mairect.spice
.include benches/fixture.spice

* ------------------------------------------------------------------------------
* Inputs at VCM and normal-mode selects
* ------------------------------------------------------------------------------
VINP   inp_s   vref  0
VINN   inn_s   vref  0
XTN    sel_norm vddd 0 sg13g2_tiehi
XTP    sel_pos  vddd 0 sg13g2_tielo
XTM    sel_neg  vddd 0 sg13g2_tielo
XTZ    sel_zero vddd 0 sg13g2_tielo

.control
save v(outp) v(outn)
tran 5n 1u 0 5n
let vout = v(outp) - v(outn)
wrdata zero.txt vout
echo "zero zero.txt 0.5e-6 1e-6" > runs.txt
.endc
.end
