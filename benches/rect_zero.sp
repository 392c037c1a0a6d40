rect_zero: differential output with both inputs at VCM
* ------------------------------------------------------------------------------
* rect_zero.sp    zero-input differential output
* ------------------------------------------------------------------------------
.include ip/mairect.spice
.include benches/fixture.spice
.include benches/normal_mode.spice

* ------------------------------------------------------------------------------
* Inputs at VCM
* ------------------------------------------------------------------------------
VINP   inp_s   vref  0
VINN   inn_s   vref  0

.control
save v(outp) v(outn)
tran 5n 1u 0 5n
let vout = v(outp) - v(outn)
wrdata zero.txt vout
echo "zero zero.txt 0.5e-6 1e-6" > runs.txt
.endc
.end
