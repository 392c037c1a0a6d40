tgmux on-resistance at VCM
* ------------------------------------------------------------------------------
* tgmux.sp    on-resistance of the eight mux switches
* ------------------------------------------------------------------------------

.include ip/tgmux.spice

* ------------------------------------------------------------------------------
* Supplies and levels
* ------------------------------------------------------------------------------

VDD   vdd  0  {vdd}
VSS   vss  0  0
VHIGH high 0  {vdd}
VLOW  low  0  0
VMID  mid  0  {vdd/2}

* ------------------------------------------------------------------------------
* One mux per switch
* ------------------------------------------------------------------------------
* Each copy closes one select and forces 1 uA into one Y port. The input that
* the select should route there is fed from VCM through 1 kOhm and an ammeter,
* every other input sits on VCM directly. A switch that is open or routes the
* wrong input starves the ammeter.

*      VDD VSS INP   INN   TSTP  TSTN  VCM   Y1  Y2  NORM NORMB POS  POSB NEG  NEGB ZERO ZEROB
XMUX1  vdd vss src1  mid   mid   mid   mid   y1  z1  high low   low  high low  high low  high  tgmux
XMUX2  vdd vss mid   src2  mid   mid   mid   z2  y2  high low   low  high low  high low  high  tgmux
XMUX3  vdd vss mid   mid   src3  mid   mid   y3  z3  low  high  high low  low  high low  high  tgmux
XMUX4  vdd vss mid   mid   mid   src4  mid   z4  y4  low  high  high low  low  high low  high  tgmux
XMUX5  vdd vss mid   mid   mid   src5  mid   y5  z5  low  high  low  high high low  low  high  tgmux
XMUX6  vdd vss mid   mid   src6  mid   mid   z6  y6  low  high  low  high high low  low  high  tgmux
XMUX7  vdd vss mid   mid   mid   mid   src7  y7  z7  low  high  low  high low  high high low   tgmux
XMUX8  vdd vss mid   mid   mid   mid   src8  z8  y8  low  high  low  high low  high high low   tgmux

* ------------------------------------------------------------------------------
* Forced currents and ammeters
* ------------------------------------------------------------------------------

IFORCE1  0  y1  1u
IFORCE2  0  y2  1u
IFORCE3  0  y3  1u
IFORCE4  0  y4  1u
IFORCE5  0  y5  1u
IFORCE6  0  y6  1u
IFORCE7  0  y7  1u
IFORCE8  0  y8  1u

RSOURCE1  src1  feed1  1k
RSOURCE2  src2  feed2  1k
RSOURCE3  src3  feed3  1k
RSOURCE4  src4  feed4  1k
RSOURCE5  src5  feed5  1k
RSOURCE6  src6  feed6  1k
RSOURCE7  src7  feed7  1k
RSOURCE8  src8  feed8  1k

VSENSE1  feed1  mid  0
VSENSE2  feed2  mid  0
VSENSE3  feed3  mid  0
VSENSE4  feed4  mid  0
VSENSE5  feed5  mid  0
VSENSE6  feed6  mid  0
VSENSE7  feed7  mid  0
VSENSE8  feed8  mid  0

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* Every entry starts at 1 GOhm and is replaced only when the ammeter carries
* the forced 1 uA within 1 %. A misrouted switch, or an operating point that
* did not settle, therefore leaves a failing value in the maximum.

.control
op
let ron = vector(8) * 0 + 1e9
foreach k 1 2 3 4 5 6 7 8
  let sense = i(vsense$k)
  if abs(sense - 1u) < 10n
    let ron[$k - 1] = abs(v(y$k) - v(src$k)) / sense
  end
end
let ron_kohm = vecmax(ron) / 1000
echo "ron_kohm = $&ron_kohm"
.endc

.end
