power: supply power at 200 mV peak and 5 MHz
* ------------------------------------------------------------------------------
* power.sp    power from every supply with the clock running
* ------------------------------------------------------------------------------
.include ip/mairect.spice
.include benches/fixture.spice
.include benches/sequencer.spice

* ------------------------------------------------------------------------------
* Carrier, with the sequencer clocked in normal mode
* ------------------------------------------------------------------------------
.param vpk = 0.2
.param fc  = 5e6
VINP   inp_s     0   sin({vdd/2} {vpk/2}  {fc})
VINN   inn_s     0   sin({vdd/2} {-vpk/2} {fc})
VTEST  test_src  0   0

* ------------------------------------------------------------------------------
* Power over five carrier periods after 1 us
* ------------------------------------------------------------------------------
* The IBIAS source pushes its 10 uA into the pin from VSS, so its power is
* the pin voltage times 10 uA.
.control
save v(vdd) v(vddd) v(vref) v(ibias) i(vdd) i(vddd) i(vref)
tran 1n 2u 0 1n
let supply = -v(vdd)*i(vdd) - v(vddd)*i(vddd) - v(vref)*i(vref) + v(ibias)*10u
wrdata supply.txt supply
echo "supply supply.txt 1e-6 2e-6" > runs.txt
.endc
.end
