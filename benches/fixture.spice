* ------------------------------------------------------------------------------
* fixture.spice    supplies, references and loads of the mairect benches
* ------------------------------------------------------------------------------
* Every input is driven through 1 kOhm and every output carries the next
* stage's 2 pF to VSS and 1 MOhm to VCM. The carrier sources inp_s and inn_s
* and the selects are left to each deck. TSTP and TSTN rest 50 mV apart about
* VCM, and a deck that ties them elsewhere sets tstp_level and tstn_level
* again after this file.

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
VDD    vdd     0       {vdd}
VDDD   vddd    0       {vddd}
VREF   vref    0       {vdd/2}
RVCM   vref    vcm     1k
IBIAS  0       ibias   10u

* ------------------------------------------------------------------------------
* Inputs through 1 kOhm
* ------------------------------------------------------------------------------
RINP   inp_s   inp     1k
RINN   inn_s   inn     1k
.param tstp_level = {vdd/2 + 0.025}
.param tstn_level = {vdd/2 - 0.025}
VTSTP  tstp_s  0       {tstp_level}
VTSTN  tstn_s  0       {tstn_level}
RTSTP  tstp_s  tstp    1k
RTSTN  tstn_s  tstn    1k

* ------------------------------------------------------------------------------
* Device under test and output loads
* ------------------------------------------------------------------------------
XDUT   vdd 0 vddd ibias vcm inp inn tstp tstn
+      sel_norm sel_pos sel_neg sel_zero outp outn mairect
CLP    outp    0       2p
CLN    outn    0       2p
RLP    outp    vcm     1meg
RLN    outn    vcm     1meg
