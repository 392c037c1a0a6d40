core_1m: drawn core at 1 MHz and 100 mV peak
* ------------------------------------------------------------------------------
* core_1m.sp    drawn core with the bias block, 1 MHz carrier
* ------------------------------------------------------------------------------
.include ip/bias.spice
.include ip/core.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
VDD    vdd     0       {vdd}
VREF   vref    0       {vdd/2}
RVCM   vref    vcm     1k
IBIAS  0       ibias   10u
XBIAS  vdd 0 ibias vbn vbp vsn vsp vnc vpc bias

* ------------------------------------------------------------------------------
* Carrier on Y1 and Y2 through 1 kOhm
* ------------------------------------------------------------------------------
.param vpk = 0.1
.param fc  = 1e6
VY1    y1_s    0       sin({vdd/2} {vpk/2}  {fc})
VY2    y2_s    0       sin({vdd/2} {-vpk/2} {fc})
RY1    y1_s    y1      1k
RY2    y2_s    y2      1k

.csparam vpk = {vpk}
.csparam fc = {fc}

* ------------------------------------------------------------------------------
* Core and output loads
* ------------------------------------------------------------------------------
XDUT   vdd 0 y1 y2 vcm vbn vbp vsn vsp vnc vpc outp outn core
CLP    outp    0       2p
CLN    outn    0       2p
RLP    outp    vcm     1meg
RLN    outn    vcm     1meg

.control
save v(outp) v(outn)
tran 2n 4u 0 2n
let vout = v(outp) - v(outn)
wrdata carrier.txt vout
echo "carrier carrier.txt $&vpk $&fc" > runs.txt
.endc
.end
