selftest: output magnitudes for +50 and -50 mV in test mode
* ------------------------------------------------------------------------------
* selftest.sp    self-test sequence through the whole circuit
* ------------------------------------------------------------------------------
.include ip/mairect.spice
.include benches/fixture.spice
.include benches/sequencer.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* The carrier inputs rest at VCM and TEST_EN rises at 1 us. TSTP - TSTN is
* 50 mV from the fixture.
VINP   inp_s     vref  0
VINN   inn_s     vref  0
VTEST  test_src  0     PWL(0 0 1013n 0 1015n {vddd})

* ------------------------------------------------------------------------------
* Readings while READY is high
* ------------------------------------------------------------------------------
.control
save v(outp) v(outn) v(ready) v(vddd)
tran 2n 16.2u 0 2n
let half = mean(v(vddd)) / 2
meas tran positive_start when v(ready)=half rise=1 > /dev/null
meas tran positive_stop  when v(ready)=half fall=1 > /dev/null
meas tran negative_start when v(ready)=half rise=2 > /dev/null
meas tran negative_stop  when v(ready)=half fall=2 > /dev/null
meas tran zero_start     when v(ready)=half rise=3 > /dev/null
meas tran zero_stop      when v(ready)=half fall=3 > /dev/null
let vout = v(outp) - v(outn)
wrdata sequence.txt vout
echo "positive sequence.txt $&positive_start $&positive_stop" > runs.txt
echo "negative sequence.txt $&negative_start $&negative_stop" >> runs.txt
echo "zero sequence.txt $&zero_start $&zero_stop" >> runs.txt
.endc
.end
