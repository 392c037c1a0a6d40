pins: levels, impedances, overload and supply currents at the pins
* ------------------------------------------------------------------------------
* pins.sp    what an integrator needs at the pins
* ------------------------------------------------------------------------------
.include ip/mairect.spice
.include benches/fixture.spice

* ------------------------------------------------------------------------------
* Selects for the carrier path
* ------------------------------------------------------------------------------
* The tie cells of normal_mode.spice, but on a supply of their own, so that
* VDDD carries the macro's current alone.
VTIE   vtie     0        {vddd}
XTN    sel_norm vtie 0   sg13g2_tiehi
XTP    sel_pos  vtie 0   sg13g2_tielo
XTM    sel_neg  vtie 0   sg13g2_tielo
XTZ    sel_zero vtie 0   sg13g2_tielo

* ------------------------------------------------------------------------------
* Carrier
* ------------------------------------------------------------------------------
.param vpk = 0
.param fc  = 1e6
VINP   inp_s   0   dc {vdd/2} sin({vdd/2} {vpk/2}  {fc})
VINN   inn_s   0   dc {vdd/2} sin({vdd/2} {-vpk/2} {fc})

* ------------------------------------------------------------------------------
* Small-signal probes
* ------------------------------------------------------------------------------
* One probe at a time pushes 1 A (AC) into its pin. The pin voltage is then
* the pin's impedance in parallel with the fixture's resistor there, 1 kOhm
* at an input and 1 MOhm at an output, which the post-processing removes.
.param probe_inp  = 0
.param probe_inn  = 0
.param probe_outp = 0
.param probe_outn = 0
IPINP  0   inp    dc 0 ac {probe_inp}
IPINN  0   inn    dc 0 ac {probe_inn}
IPOUTP 0   outp   dc 0 ac {probe_outp}
IPOUTN 0   outn   dc 0 ac {probe_outn}

.control
save v(outp) v(outn) v(vcm) v(inp) v(inn) i(vdd) i(vddd)

* ------------------------------------------------------------------------------
* Input admittance at 1 MHz and output resistance at 1 kHz, zero input
* ------------------------------------------------------------------------------
alterparam probe_inp = 1
reset
ac lin 1 1e6 1e6
wrdata inp_pin.txt v(inp)
echo "inp_pin inp_pin.txt 1e6 1e3" > runs.txt
destroy all

alterparam probe_inp = 0
alterparam probe_inn = 1
reset
ac lin 1 1e6 1e6
wrdata inn_pin.txt v(inn)
echo "inn_pin inn_pin.txt 1e6 1e3" >> runs.txt
destroy all

alterparam probe_inn = 0
alterparam probe_outp = 1
reset
ac lin 1 1e3 1e3
wrdata outp_pin.txt v(outp)
echo "outp_pin outp_pin.txt 1e3 1e6" >> runs.txt
destroy all

alterparam probe_outp = 0
alterparam probe_outn = 1
reset
ac lin 1 1e3 1e3
wrdata outn_pin.txt v(outn)
echo "outn_pin outn_pin.txt 1e3 1e6" >> runs.txt
destroy all

* ------------------------------------------------------------------------------
* Idle, no carrier
* ------------------------------------------------------------------------------
alterparam probe_outn = 0
reset
tran 2n 0.5u 0 2n
let common = (v(outp) + v(outn))/2 - v(vcm)
let idd    = -i(vdd)
let iddd   = -i(vddd)
wrdata common_zero.txt common
wrdata idd_idle.txt idd
wrdata iddd_idle.txt iddd
echo "common_zero common_zero.txt 0.25e-6 0.5e-6" >> runs.txt
echo "idd_idle idd_idle.txt 0.25e-6 0.5e-6" >> runs.txt
echo "iddd_idle iddd_idle.txt 0.25e-6 0.5e-6" >> runs.txt
destroy all

* ------------------------------------------------------------------------------
* Carrier at 1 MHz, 100 mV peak and the overload steps
* ------------------------------------------------------------------------------
* Nine steps of 100 mV from 200 mV. The gain error at 100 mV peak anchors the
* interpolation when the first step is already outside the limit. The steps
* take 5 ns at most, which halves their run time and moves the gain error at
* 600 mV peak by 0.01 % against 2 ns (tt).
alterparam vpk = 0.1
reset
tran 2n 3u 0 2n
let common = (v(outp) + v(outn))/2 - v(vcm)
let vout   = v(outp) - v(outn)
wrdata common_100mv.txt common
wrdata output_100mv.txt vout
echo "common_100mv common_100mv.txt 0.1 1e6" >> runs.txt
echo "output_100mv output_100mv.txt 0.1 1e6" >> runs.txt
destroy all

foreach millivolts 200 300 400 500 600 700 800 900 1000
  let peak = $millivolts/1000
  alterparam vpk = $&peak
  reset
  tran 5n 3u 0 5n
  let vout = v(outp) - v(outn)
  wrdata output_{$millivolts}mv.txt vout
  echo "output_{$millivolts}mv output_{$millivolts}mv.txt $&peak 1e6" >> runs.txt
  destroy all
end

* ------------------------------------------------------------------------------
* Supply currents with a 200 mV peak carrier at 5 MHz
* ------------------------------------------------------------------------------
alterparam vpk = 0.2
alterparam fc = 5e6
reset
tran 1n 0.8u 0 1n
let idd  = -i(vdd)
let iddd = -i(vddd)
wrdata idd_5mhz.txt idd
wrdata iddd_5mhz.txt iddd
echo "idd_5mhz idd_5mhz.txt 0.2 5e6" >> runs.txt
echo "iddd_5mhz iddd_5mhz.txt 0.2 5e6" >> runs.txt
.endc
.end
