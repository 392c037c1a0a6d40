front_ac block bench: conveyor pair Y-to-Z transfer and Z current at zero input
* ------------------------------------------------------------------------------
* front_ac.sp    conveyor pair, Y-to-Z pole and idle Z current
* ------------------------------------------------------------------------------
.include ip/bias.spice
.include benches/block_loads.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
VDD    vdd    0      {vdd}
VREF   vref   0      {vdd/2}
RVCM   vref   vcm    1k
IBIAS  0      ibias  10u
XBIAS  vdd 0 ibias vbn vbp vsn vsp vnc vpc bias

* ------------------------------------------------------------------------------
* Conveyor pair with joined X ports
* ------------------------------------------------------------------------------
* Y1 and Y2 take the differential signal in antiphase through 1 kOhm, as the
* mux leaves them.
VY1    ysrc1  vref   dc 0 ac 0.5
VY2    ysrc2  vref   dc 0 ac 0.5 180
RY1    ysrc1  y1     1k
RY2    ysrc2  y2     1k
XCC1   vdd 0 y1 x zp1 zn1 vbn vbp vnc vpc ccii_loaded
XCC2   vdd 0 y2 x zp2 zn2 vbn vbp vnc vpc ccii_loaded

* ------------------------------------------------------------------------------
* Splitter nodes at zero input
* ------------------------------------------------------------------------------
* A rectifier with open inputs puts each splitter node where its two halves
* balance at Is, and its output reads 2 Is. Each Z output sinks into a copy
* of that voltage, so its idle current is the one that the rectifier sees.
XRPI   vdd 0 spa spb spout vsn vsp rect_pos_loaded
VRPI   spout  vref   0
XRNI   vdd 0 sna snb snout vsn vsp vnc rect_neg_loaded
VRNI   vref   snout  0
EZP    zpref  0      spa    0    1
EZN    znref  0      sna    0    1
VZP1   zpref  zp1    0
VZP2   zpref  zp2    0
VZN1   znref  zn1    0
VZN2   znref  zn2    0

.control
* idle currents against 2 Is
op
let iz = vector(4)
let iz[0] = abs(i(vzp1))
let iz[1] = abs(i(vzp2))
let iz[2] = abs(i(vzn1))
let iz[3] = abs(i(vzn2))
let two_is = i(vrpi)
let z_idle_max_ua = vecmax(iz) * 1e6
let z_idle_fraction = vecmax(iz) / two_is
let two_is_ua = two_is * 1e6
let splitter_zp_v = v(spa)
let splitter_zn_v = v(sna)
echo "z_idle_max_ua = $&z_idle_max_ua"
echo "z_idle_fraction = $&z_idle_fraction"
echo "two_is_ua = $&two_is_ua"
echo "splitter_zp_v = $&splitter_zp_v"
echo "splitter_zn_v = $&splitter_zn_v"

* cascode margins over Vdsat with each Z output at its splitter's voltage
let cascode = vector(4)
let cascode[0] = abs(@n.xcc1.xcc.xmpzpc.nsg13_hv_pmos[vds]) - abs(@n.xcc1.xcc.xmpzpc.nsg13_hv_pmos[vdss])
let cascode[1] = abs(@n.xcc1.xcc.xmpznc.nsg13_hv_pmos[vds]) - abs(@n.xcc1.xcc.xmpznc.nsg13_hv_pmos[vdss])
let cascode[2] = abs(@n.xcc2.xcc.xmpzpc.nsg13_hv_pmos[vds]) - abs(@n.xcc2.xcc.xmpzpc.nsg13_hv_pmos[vdss])
let cascode[3] = abs(@n.xcc2.xcc.xmpznc.nsg13_hv_pmos[vds]) - abs(@n.xcc2.xcc.xmpznc.nsg13_hv_pmos[vdss])
let cascode_idle_margin_mv = vecmin(cascode) * 1e3
echo "cascode_idle_margin_mv = $&cascode_idle_margin_mv"

* Y-to-Z transfer of every output, normalised at 100 kHz
ac dec 40 1e5 1e10
let vd = v(ysrc1) - v(ysrc2)
let hzp1 = mag(i(vzp1) / vd)
let hzp2 = mag(i(vzp2) / vd)
let hzn1 = mag(i(vzn1) / vd)
let hzn2 = mag(i(vzn2) / vd)
let gzp1 = hzp1 / hzp1[0]
let gzp2 = hzp2 / hzp2[0]
let gzn1 = hzn1 / hzn1[0]
let gzn2 = hzn2 / hzn2[0]
meas ac fzp1 when gzp1=0.7071 fall=1
meas ac fzp2 when gzp2=0.7071 fall=1
meas ac fzn1 when gzn1=0.7071 fall=1
meas ac fzn2 when gzn2=0.7071 fall=1
meas ac g5zp1 find gzp1 at=5e6
meas ac g5zp2 find gzp2 at=5e6
meas ac g5zn1 find gzn1 at=5e6
meas ac g5zn2 find gzn2 at=5e6
meas ac g20zp1 find gzp1 at=20e6
meas ac g20zp2 find gzp2 at=20e6
meas ac g20zn1 find gzn1 at=20e6
meas ac g20zn2 find gzn2 at=20e6

* each follower alone, Y to the output-pair gate that it drives
let gfn = mag(v(xcc1.xcc.gp) / v(y1))
let gfp = mag(v(xcc1.xcc.gn) / v(y1))
let gfn = gfn / gfn[0]
let gfp = gfp / gfp[0]
meas ac ffn when gfn=0.7071 fall=1
meas ac ffp when gfp=0.7071 fall=1
let follower_n_f3db_mhz = ffn / 1e6
let follower_p_f3db_mhz = ffp / 1e6
echo "follower_n_f3db_mhz = $&follower_n_f3db_mhz"
echo "follower_p_f3db_mhz = $&follower_p_f3db_mhz"

* the slowest output of the four
let f3db = vector(4)
let f3db[0] = fzp1
let f3db[1] = fzp2
let f3db[2] = fzn1
let f3db[3] = fzn2
let g5 = vector(4)
let g5[0] = g5zp1
let g5[1] = g5zp2
let g5[2] = g5zn1
let g5[3] = g5zn2
let g20 = vector(4)
let g20[0] = g20zp1
let g20[1] = g20zp2
let g20[2] = g20zn1
let g20[3] = g20zn2
let front_f3db_mhz = vecmin(f3db) / 1e6
let front_drop_5m_db = -20 * log10(vecmin(g5))
let front_drop_20m_db = -20 * log10(vecmin(g20))
echo "front_f3db_mhz = $&front_f3db_mhz"
echo "front_drop_5m_db = $&front_drop_5m_db"
echo "front_drop_20m_db = $&front_drop_20m_db"
.endc
.end
