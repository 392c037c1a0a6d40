transfer: core transfer at its ports, DC sweep and noise
* ------------------------------------------------------------------------------
* transfer.sp    core static transfer and output noise
* ------------------------------------------------------------------------------
* The characterisation script puts the corner's header and the cells' netlist
* after the title line. VHALF holds half the differential input and EHALF
* mirrors it onto Y2, so one DC sweep moves both inputs about VCM.

* KLU gives wrong results in .noise
.option sparse

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
VDD    vdd     0       {vdd}
VREF   vref    0       {vdd/2}
RVCM   vref    vcm     1k
IBIAS  0       ibias   10u
XBIAS  vdd 0 ibias vbn vbp vsn vsp vnc bias

* ------------------------------------------------------------------------------
* Differential input through 1 kOhm
* ------------------------------------------------------------------------------
VMID   ymid    0       {vdd/2}
VHALF  y1_s    ymid    dc 0 ac 0.5
EHALF  y2_s    ymid    y1_s ymid -1
RY1    y1_s    y1      1k
RY2    y2_s    y2      1k

* ------------------------------------------------------------------------------
* Core and output loads
* ------------------------------------------------------------------------------
XDUT   vdd 0 y1 y2 vcm vbn vbp vsn vsp vnc outp outn core
CLP    outp    0       2p
CLN    outn    0       2p
RLP    outp    vcm     1meg
RLN    outn    vcm     1meg

.control
* static transfer, -200 to 200 mV differential in 2 mV steps
dc VHALF -0.1 0.1 0.001
let vout = v(outp) - v(outn)
wrdata transfer.txt vout

* output noise at +50 mV, where the rectifier passes the input with its gain
alter VHALF dc = 0.025
noise v(outp, outn) VHALF dec 20 1k 100meg
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
