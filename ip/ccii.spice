* ------------------------------------------------------------------------------
* ccii.spice    class-AB second-generation current conveyor
* ------------------------------------------------------------------------------
* Sizes follow doc/gmid_tt.md at the typical corner. The translinear loop of
* MN1, MP1, MN2 and MP2 sets IQ = 40 uA, all four near gm/ID = 7.7, so
* Rx = 1 / (gm_n + gm_p) is about 1.6 kOhm. The followers carry 1.5 IB on
* 1.5 times the replica's fingers, so their VGS equals the replica's while
* their gm rises by 1.5. The output pair has half the first design's gate
* area, since its gates load the followers and set the front-end pole at
* 20 MHz. Its W is set for IQ = 40 uA at tt with the short-channel shift of
* VT at the shorter L. The Z mirrors carry IQ with twice the first design's
* fingers. The PMOS copies are cascoded at their master's drain voltage, so
* each Z output carries no systematic current at zero input.
* The followers and the output pair keep their sources on their own wells,
* an isolated p-well (nBuLay under an NWell ring at VDD) for each NMOS and an
* n-well for each PMOS, because their V-I function sets the gain. The drawn
* wells have no isolbox recognition layer, so no isolbox appears here and
* the well junctions come from the extraction. Cascodes sit on the rails.

.subckt ccii VDD VSS Y X ZP ZN VBN VBP VNC VPC

* ------------------------------------------------------------------------------
* Follower pair
* ------------------------------------------------------------------------------
* The loop devices are long and large because the transresistors copy them,
* and their mismatch appears whole at the output
XMN1   VDD  Y    GP   GP   sg13_hv_nmos w=24u   l=4u   ng=6   $ 1.5 x the replica's MN1, 15 uA, gm/ID 7.6
XMP1   VSS  Y    GN   GN   sg13_hv_pmos w=39u   l=2u   ng=6   $ 1.5 x the replica's MP1, 15 uA, gm/ID 7.8
XMNB   GP   VBN  VSS  VSS  sg13_hv_nmos w=12u   l=4u   ng=3   $ 1.5 IB sink, gm/ID 5.8 so its offset is 0.75 of its VT spread
XMPB   GN   VBP  VDD  VDD  sg13_hv_pmos w=42u   l=4u   ng=6   $ 1.5 IB source, gm/ID 5.8, long for alpha

* ------------------------------------------------------------------------------
* Output pair at X
* ------------------------------------------------------------------------------
XMN2   DN   GN   X    X    sg13_hv_nmos w=30.4u l=2u   ng=16  $ half the first area, IQ = 40 uA at tt
XMP2   DP   GP   X    X    sg13_hv_pmos w=49.6u l=1u   ng=16  $ half the first area, IQ = 40 uA at tt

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
* Both copies are cascoded, because sg13_hv devices gain 2 to 4 % per volt
* of drain from barrier lowering and the splitter node swings by about 1 V.
* Unheld, each PMOS copy would work 0.2 to 1.4 V from its master's drain and
* put up to 0.6 uA on its Z output at zero input, nearly twice 2 Is. The
* PMOS cascode leaves saturation near the top of the node's swing, where its
* copy carries the smaller half of the class-AB current and keeps its own
* margin.
XMPZP  CPZP DN   VDD  VDD  sg13_hv_pmos w=48u   l=1u   ng=8   $ sources I_N, 1:1 with MPD
XMPZPC ZP   VPC  CPZP VDD  sg13_hv_pmos w=24u   l=0.5u ng=4   $ cascode at VPC, holds CPZP at DN, half the copy's drain on ZP
XMNZP  CZP  DP   VSS  VSS  sg13_hv_nmos w=24u   l=3u   ng=4   $ sinks I_P, 1:1 with MND
XMNZPC ZP   VNC  CZP  VSS  sg13_hv_nmos w=24u   l=1u   ng=4   $ cascode, gm/ID 9.7, holds CZP near DP

* ------------------------------------------------------------------------------
* ZN output, a second Z+ copy
* ------------------------------------------------------------------------------
* ZN repeats ZP, so ZN1 = +iX and ZN2 = -iX. An error of MPD or MND then moves
* ZP and ZN alike and cancels between OUTP and OUTN in the rectified mean.
XMPZN  CPZN DN   VDD  VDD  sg13_hv_pmos w=48u   l=1u   ng=8   $ as MPZP
XMPZNC ZN   VPC  CPZN VDD  sg13_hv_pmos w=24u   l=0.5u ng=4   $ as MPZPC
XMNZN  CZN  DP   VSS  VSS  sg13_hv_nmos w=24u   l=3u   ng=4   $ as MNZP
XMNZNC ZN   VNC  CZN  VSS  sg13_hv_nmos w=24u   l=1u   ng=4   $ as MNZPC

.ends ccii
