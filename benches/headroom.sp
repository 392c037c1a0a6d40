headroom block bench: Z copies and their cascodes at 200 mV peak
* ------------------------------------------------------------------------------
* headroom.sp    Z copy and cascode margins over Vdsat, 200 mV peak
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
* Carrier at the top of its range on Y1 and Y2 through 1 kOhm
* ------------------------------------------------------------------------------
.param vpk = 0.2
.param fc  = 1e6
VY1    y1_s    0       sin({vdd/2} {vpk/2}  {fc})
VY2    y2_s    0       sin({vdd/2} {-vpk/2} {fc})
RY1    y1_s    y1      1k
RY2    y2_s    y2      1k

* ------------------------------------------------------------------------------
* Core and output loads
* ------------------------------------------------------------------------------
XDUT   vdd 0 y1 y2 vcm vbn vbp vsn vsp vnc vpc outp outn core
CLP    outp    0       2p
CLN    outn    0       2p
RLP    outp    vcm     1meg
RLN    outn    vcm     1meg

* ------------------------------------------------------------------------------
* Margins over one period after two of settling
* ------------------------------------------------------------------------------
* A margin is the source-drain voltage less the kit's own Vdsat, sampled at
* every step of the third period. The splitter node is highest when its Z
* output sinks, and lowest when it sources.
.control
save @n.xdut.xcc1.xmpzp.nsg13_hv_pmos[vds]  @n.xdut.xcc1.xmpzp.nsg13_hv_pmos[vdss]
save @n.xdut.xcc1.xmpzn.nsg13_hv_pmos[vds]  @n.xdut.xcc1.xmpzn.nsg13_hv_pmos[vdss]
save @n.xdut.xcc2.xmpzp.nsg13_hv_pmos[vds]  @n.xdut.xcc2.xmpzp.nsg13_hv_pmos[vdss]
save @n.xdut.xcc2.xmpzn.nsg13_hv_pmos[vds]  @n.xdut.xcc2.xmpzn.nsg13_hv_pmos[vdss]
save @n.xdut.xcc1.xmpzpc.nsg13_hv_pmos[vds] @n.xdut.xcc1.xmpzpc.nsg13_hv_pmos[vdss]
save @n.xdut.xcc1.xmpznc.nsg13_hv_pmos[vds] @n.xdut.xcc1.xmpznc.nsg13_hv_pmos[vdss]
save @n.xdut.xcc2.xmpzpc.nsg13_hv_pmos[vds] @n.xdut.xcc2.xmpzpc.nsg13_hv_pmos[vdss]
save @n.xdut.xcc2.xmpznc.nsg13_hv_pmos[vds] @n.xdut.xcc2.xmpznc.nsg13_hv_pmos[vdss]
save v(xdut.zp1) v(xdut.zn1)
tran 2n 3u 2u 2n

let copy_zp1 = abs(@n.xdut.xcc1.xmpzp.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcc1.xmpzp.nsg13_hv_pmos[vdss])
let copy_zn1 = abs(@n.xdut.xcc1.xmpzn.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcc1.xmpzn.nsg13_hv_pmos[vdss])
let copy_zp2 = abs(@n.xdut.xcc2.xmpzp.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcc2.xmpzp.nsg13_hv_pmos[vdss])
let copy_zn2 = abs(@n.xdut.xcc2.xmpzn.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcc2.xmpzn.nsg13_hv_pmos[vdss])
let casc_zp1 = abs(@n.xdut.xcc1.xmpzpc.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcc1.xmpzpc.nsg13_hv_pmos[vdss])
let casc_zn1 = abs(@n.xdut.xcc1.xmpznc.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcc1.xmpznc.nsg13_hv_pmos[vdss])
let casc_zp2 = abs(@n.xdut.xcc2.xmpzpc.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcc2.xmpzpc.nsg13_hv_pmos[vdss])
let casc_zn2 = abs(@n.xdut.xcc2.xmpznc.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcc2.xmpznc.nsg13_hv_pmos[vdss])

let copy = vector(4)
let copy[0] = vecmin(copy_zp1)
let copy[1] = vecmin(copy_zn1)
let copy[2] = vecmin(copy_zp2)
let copy[3] = vecmin(copy_zn2)
let cascode = vector(4)
let cascode[0] = vecmin(casc_zp1)
let cascode[1] = vecmin(casc_zn1)
let cascode[2] = vecmin(casc_zp2)
let cascode[3] = vecmin(casc_zn2)
let copy_margin_mv = vecmin(copy) * 1e3
let cascode_margin_mv = vecmin(cascode) * 1e3
let splitter_max_v = vecmax(v(xdut.zp1))
let splitter_min_v = vecmin(v(xdut.zp1))
echo "copy_margin_mv = $&copy_margin_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"
echo "splitter_max_v = $&splitter_max_v"
echo "splitter_min_v = $&splitter_min_v"
.endc
.end
