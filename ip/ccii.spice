* ------------------------------------------------------------------------------
* ccii.spice    class-AB second-generation current conveyor
* ------------------------------------------------------------------------------
* Sizes follow doc/gmid_tt.md at the typical corner. The translinear loop of
* MN1, MP1, MN2 and MP2 sets IQ = 4 IB = 40 uA through the 4:1 aspect ratios,
* all four near gm/ID = 7.7, so Rx = 1 / (gm_n + gm_p) is about 1.6 kOhm.
* The output pair and every Z mirror carry twice the current of the first
* design. The Z mirrors have twice the fingers at the same L, which keeps
* their poles and halves the mismatch variance of the copies. The output
* pair keeps the first design's gate area at twice its W/L, because the
* followers drive its gates at IB. Twice the area at the same L raised the
* 5 MHz drop at ss_hot from 0.25 to 0.70 dB on the schematic.
* The followers and the output pair keep their sources on their own wells,
* an isolated p-well (nBuLay under an NWell ring at VDD) for each NMOS and an
* n-well for each PMOS, because their V-I function sets the gain. The drawn
* wells have no isolbox recognition layer, so no isolbox appears here and
* the well junctions come from the extraction. Cascodes sit on the rails.

.subckt ccii VDD VSS Y X ZP ZN VBN VBP VNC

* ------------------------------------------------------------------------------
* Follower pair
* ------------------------------------------------------------------------------
* The loop devices are long and large because the transresistors copy them,
* and their mismatch appears whole at the output
XMN1   VDD  Y    GP   GP   sg13_hv_nmos w=16u   l=4u   ng=4   $ a quarter of MN2's W/L, 10 uA, gm/ID 7.6
XMP1   VSS  Y    GN   GN   sg13_hv_pmos w=26u   l=2u   ng=4   $ a quarter of MP2's W/L, 10 uA, gm/ID 7.8
XMNB   GP   VBN  VSS  VSS  sg13_hv_nmos w=8u    l=4u   ng=2   $ IB sink, gm/ID 5.8 so its offset is 0.75 of its VT spread
XMPB   GN   VBP  VDD  VDD  sg13_hv_pmos w=28u   l=4u   ng=4   $ IB source, gm/ID 5.8, long for alpha

* ------------------------------------------------------------------------------
* Output pair at X
* ------------------------------------------------------------------------------
XMN2   DN   GN   X    X    sg13_hv_nmos w=44.8u l=2.8u ng=16  $ W/L 4 x MN1 at its area, IQ = 40 uA, gm 308 uS
XMP2   DP   GP   X    X    sg13_hv_pmos w=72.8u l=1.4u ng=16  $ W/L 4 x MP1 at its area, IQ = 40 uA, gm 312 uS

* ------------------------------------------------------------------------------
* Drain diodes
* ------------------------------------------------------------------------------
* MPD is wide for a low VSG, so MN2 keeps 100 mV over Vdsat at 80 uA,
* ss_cold and 3.0 V
XMPD   DN   DN   VDD  VDD  sg13_hv_pmos w=48u   l=1u   ng=8   $ carries I_N, gm/ID 7.7, master of the P mirrors
XMND   DP   DP   VSS  VSS  sg13_hv_nmos w=24u   l=3u   ng=4   $ carries I_P, gm/ID 5.9, master of the N mirrors

* ------------------------------------------------------------------------------
* ZP output, single mirrors
* ------------------------------------------------------------------------------
* The NMOS copy is cascoded because sg13_hv NMOS gain 2 to 4 % per volt of
* drain from barrier lowering, and the splitter node swings by 0.8 V.
XMPZP  ZP   DN   VDD  VDD  sg13_hv_pmos w=48u   l=1u   ng=8   $ sources I_N, 1:1 with MPD
XMNZP  CZP  DP   VSS  VSS  sg13_hv_nmos w=24u   l=3u   ng=4   $ sinks I_P, 1:1 with MND
XMNZPC ZP   VNC  CZP  VSS  sg13_hv_nmos w=24u   l=1u   ng=4   $ cascode, gm/ID 9.7, holds CZP near DP

* ------------------------------------------------------------------------------
* ZN output, a second Z+ copy
* ------------------------------------------------------------------------------
* ZN repeats ZP, so ZN1 = +iX and ZN2 = -iX. An error of MPD or MND then moves
* ZP and ZN alike and cancels between OUTP and OUTN in the rectified mean.
XMPZN  ZN   DN   VDD  VDD  sg13_hv_pmos w=48u   l=1u   ng=8   $ as MPZP
XMNZN  CZN  DP   VSS  VSS  sg13_hv_nmos w=24u   l=3u   ng=4   $ as MNZP
XMNZNC ZN   VNC  CZN  VSS  sg13_hv_nmos w=24u   l=1u   ng=4   $ as MNZPC

.ends ccii
