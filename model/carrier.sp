carrier: core at 5 and 20 MHz, 100 mV peak, at its ports
* ------------------------------------------------------------------------------
* carrier.sp    core rectified mean at 5 and 20 MHz
* ------------------------------------------------------------------------------
* The characterisation script puts the corner's header and the cells' netlist
* after the title line. Each run lasts two settling periods and four more, at
* the time steps of rect_bw.

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
VDD    vdd     0       {vdd}
VREF   vref    0       {vdd/2}
RVCM   vref    vcm     1k
IBIAS  0       ibias   10u
XBIAS  vdd 0 ibias vbn vbp vsn vsp vnc bias

* ------------------------------------------------------------------------------
* Carrier on Y1 and Y2 through 1 kOhm
* ------------------------------------------------------------------------------
.param vpk = 0.1
.param fc  = 5e6
VY1    y1_s    0       sin({vdd/2} {vpk/2}  {fc})
VY2    y2_s    0       sin({vdd/2} {-vpk/2} {fc})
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
