rail_test: +50 mV reading with the carrier pins at VCM and at opposite rails
* ------------------------------------------------------------------------------
* rail_test.sp    positive test step with INP on VSS and INN on VDD
* ------------------------------------------------------------------------------
.include ip/mairect.spice
.include benches/fixture.spice

* ------------------------------------------------------------------------------
* Positive step tied by kit cells
* ------------------------------------------------------------------------------
XTN    sel_norm vddd 0 sg13g2_tielo
XTP    sel_pos  vddd 0 sg13g2_tiehi
XTM    sel_neg  vddd 0 sg13g2_tielo
XTZ    sel_zero vddd 0 sg13g2_tielo

* ------------------------------------------------------------------------------
* Carrier pins
* ------------------------------------------------------------------------------
* Both rest at VCM for the reference reading and move to opposite rails at
* 1.5 us with 10 ns edges.
VINP   inp_s   0   PWL(0 {vdd/2} 1.5u {vdd/2} 1.51u 0)
VINN   inn_s   0   PWL(0 {vdd/2} 1.5u {vdd/2} 1.51u {vdd})

* ------------------------------------------------------------------------------
* Readings over the last 0.5 us of each state
* ------------------------------------------------------------------------------
.control
save v(outp) v(outn)
tran 2n 3u 0 2n
let vout = v(outp) - v(outn)
wrdata reading.txt vout
echo "vcm reading.txt 1.0e-6 1.5e-6" > runs.txt
echo "rails reading.txt 2.5e-6 3.0e-6" >> runs.txt
.endc
.end
