ccii block bench: follower gain and Z transfer bandwidth
* ------------------------------------------------------------------------------
* ccii.sp    conveyor alpha and Z mirror bandwidth
* ------------------------------------------------------------------------------
.include ip/bias.spice
.include benches/block_loads.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
VDD    vdd   0   {vdd}
VREF   vref  0   {vdd/2}
RVCM   vref  vcm 1k
IBIAS  0     ibias 10u
XBIAS  vdd 0 ibias vbn vbp vsn vsp vnc vpc bias

* ------------------------------------------------------------------------------
* Conveyor under test
* ------------------------------------------------------------------------------
* Y is swept through 1 kOhm for alpha. X is then held at VCM by a source
* carrying the AC drive, and each Z output sinks into a source at VCM.
VY     ysrc  vref 0
RY     ysrc  y   1k
XDUT   vdd 0 y x zp zn vbn vbp vnc vpc ccii_loaded
VX     xsrc  0   dc {vdd/2} ac 1
RX     xsrc  x   1e12
VZP    vcm   zp  0
VZN    vcm   zn  0

.control
* open X: alpha over Y = VCM -/+ 100 mV
dc VY -0.12 0.12 0.01
meas dc xlow find v(x) at=-0.1
meas dc xhigh find v(x) at=0.1
let alpha = (xhigh - xlow) / 0.2
echo "alpha = $&alpha"

* X held: Z current transfers
alter RX 1m
ac dec 20 1e4 1e10
let hzp = mag(i(vzp) / i(vx))
let hzn = mag(i(vzn) / i(vx))
let hzp0 = hzp[0]
let hzn0 = hzn[0]
let hzp_norm = hzp / hzp0
let hzn_norm = hzn / hzn0
meas ac fzp when hzp_norm=0.7071 fall=1
meas ac fzn when hzn_norm=0.7071 fall=1
let zp_f3db_mhz = fzp / 1e6
let zn_f3db_mhz = fzn / 1e6
echo "zp_f3db_mhz = $&zp_f3db_mhz"
echo "zn_f3db_mhz = $&zn_f3db_mhz"
.endc
.end
