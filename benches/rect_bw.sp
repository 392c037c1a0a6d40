rect_bw: rectified-mean drop at 5 and 20 MHz against 100 kHz
* ------------------------------------------------------------------------------
* rect_bw.sp    rectified-mean drop against carrier frequency
* ------------------------------------------------------------------------------
.include ip/mairect.spice
.include benches/fixture.spice
.include benches/normal_mode.spice

* ------------------------------------------------------------------------------
* Carrier
* ------------------------------------------------------------------------------
.param vpk = 0.1
.param fc  = 1e5
VINP   inp_s   0   sin({vdd/2} {vpk/2}  {fc})
VINN   inn_s   0   sin({vdd/2} {-vpk/2} {fc})
.csparam vpk = {vpk}

* ------------------------------------------------------------------------------
* Three carriers, each two settling and two measured periods
* ------------------------------------------------------------------------------
* Each step is 1/200 of the carrier period.
.control
save v(outp) v(outn)
tran 50n 40u 0 50n
let vout = v(outp) - v(outn)
wrdata f100k.txt vout
echo "f100k f100k.txt $&vpk 1e5" > runs.txt

alterparam fc = 5e6
reset
tran 1n 800n 0 1n
let vout = v(outp) - v(outn)
wrdata f5m.txt vout
echo "f5m f5m.txt $&vpk 5e6" >> runs.txt

alterparam fc = 20e6
reset
tran 0.25n 200n 0 0.25n
let vout = v(outp) - v(outn)
wrdata f20m.txt vout
echo "f20m f20m.txt $&vpk 20e6" >> runs.txt
.endc
.end
