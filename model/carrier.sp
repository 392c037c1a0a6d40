carrier: mairect at 5 and 20 MHz, 100 mV peak, at its pins
* ------------------------------------------------------------------------------
* carrier.sp    mairect rectified mean at 5 and 20 MHz
* ------------------------------------------------------------------------------
* The characterisation script puts the corner's header, the cells' netlist and
* the kit's standard cells after the title line. Each run lasts two settling
* periods and four more, at the time steps of rect_bw.
.include ip/mairect.spice
.include benches/fixture.spice
.include benches/normal_mode.spice

* ------------------------------------------------------------------------------
* Carrier
* ------------------------------------------------------------------------------
.param vpk = 0.1
.param fc  = 5e6
VINP   inp_s   0       sin({vdd/2} {vpk/2}  {fc})
VINN   inn_s   0       sin({vdd/2} {-vpk/2} {fc})

.control
save v(outp) v(outn)

* 5 MHz
tran 1n 1.2u 0 1n
let vout = v(outp) - v(outn)
wrdata carrier_5m.txt vout

* 20 MHz
alterparam fc = 20e6
reset
tran 0.25n 300n 0 0.25n
let vout = v(outp) - v(outn)
wrdata carrier_20m.txt vout
.endc
.end
