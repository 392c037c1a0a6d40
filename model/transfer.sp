transfer: mairect transfer at its pins, output resistance and noise
* ------------------------------------------------------------------------------
* transfer.sp    mairect static transfer, output resistance and noise
* ------------------------------------------------------------------------------
* The characterisation script puts the corner's header, the cells' netlist and
* the kit's standard cells after the title line. VHALF holds half the
* differential input and EHALF mirrors it onto INN, so one DC sweep moves both
* inputs about VCM.
.include ip/mairect.spice
.include benches/fixture.spice
.include benches/normal_mode.spice

* KLU gives wrong results in .noise
.option sparse

* ------------------------------------------------------------------------------
* Differential input
* ------------------------------------------------------------------------------
VMID   ymid    0       {vdd/2}
VHALF  inp_s   ymid    dc 0 ac 0.5
EHALF  inn_s   ymid    inp_s ymid -1

* ------------------------------------------------------------------------------
* Test currents into the outputs
* ------------------------------------------------------------------------------
IOUTP  0       outp    dc 0
IOUTN  0       outn    dc 0

.control
* static transfer, -200 to 200 mV differential in 2 mV steps
dc VHALF -0.1 0.1 0.001
let vout = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2 - v(vcm)
wrdata transfer.txt vout
wrdata common.txt common

* each output against a current at zero input, beside its 1 MOhm load
dc IOUTP -1u 1u 0.2u
wrdata load_outp.txt v(outp)
dc IOUTN -1u 1u 0.2u
wrdata load_outn.txt v(outn)

* output noise at +50 mV, where the rectifier passes the input with its gain
alter VHALF dc = 0.025
noise v(outp, outn) VHALF dec 20 1k 100meg
* noise leaves its spectrum in the plot before the integrated one
setplot previous
wrdata noise.txt onoise_spectrum
.endc
.end
