rect block bench: rectifier transfer at zero and five microamps
* ------------------------------------------------------------------------------
* rect.sp    rectifier output current at 0 and +/-5 uA
* ------------------------------------------------------------------------------
.include ip/bias.spice
.include benches/block_loads.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
VDD    vdd   0   {vdd}
VREF   vref  0   {vdd/2}
IBIAS  0     ibias 10u
XBIAS  vdd 0 ibias vbn vbp vsn vsp vnc vpc bias

* ------------------------------------------------------------------------------
* Rectifiers under test
* ------------------------------------------------------------------------------
* Each pair of inputs takes +i and -i, as the conveyors' joined X ports give.
* The outputs sink into sources at VCM, which read the rectified current.
IPA    0     zpa  dc 0
IPB    zpb   0    dc 0
XRP    vdd 0 zpa zpb outp vsn vsp rect_pos_loaded
VOP    outp  vref 0
INA    0     zna  dc 0
INB    zna2  0    dc 0
XRN    vdd 0 zna zna2 outn vsn vsp vnc rect_neg_loaded
VON    vref  outn 0

.control
* the sources are stepped together, so +i enters ZA while -i enters ZB
let points = 3
let current = vector(3)
let current[0] = 0
let current[1] = 5e-6
let current[2] = -5e-6
let pos = vector(3)
let neg = vector(3)
let k = 0
while k < points
  alter IPA dc = current[k]
  alter IPB dc = current[k]
  alter INA dc = current[k]
  alter INB dc = current[k]
  op
  let pos[k] = i(vop)
  let neg[k] = i(von)
  destroy
  let k = k + 1
end
let pos_zero_ua = pos[0] * 1e6
let neg_zero_ua = neg[0] * 1e6
let pos_plus = (pos[1] / 5e-6 - 1) * 100
let pos_minus = (pos[2] / 5e-6 - 1) * 100
let neg_plus = (neg[1] / 5e-6 - 1) * 100
let neg_minus = (neg[2] / 5e-6 - 1) * 100
echo "pos_zero_ua = $&pos_zero_ua"
echo "neg_zero_ua = $&neg_zero_ua"
echo "pos_plus_excess_pct = $&pos_plus"
echo "pos_minus_excess_pct = $&pos_minus"
echo "neg_plus_excess_pct = $&neg_plus"
echo "neg_minus_excess_pct = $&neg_minus"
.endc
.end
