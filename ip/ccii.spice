* ------------------------------------------------------------------------------
* ccii.spice    class-AB second-generation current conveyor
* ------------------------------------------------------------------------------
* Sizes from doc/gmid_tt.md. The follower pair runs at IB = 10 uA and the
* output pair at IQ = 20 uA, both near gm/ID = 8, so the translinear loop sets
* IQ = 2 IB by the 2:1 aspect ratio and Rx = 1 / (gm_n + gm_p), about 3 kOhm.
* Bodies are tied to sources wherever a source leaves its rail.

.subckt ccii VDD VSS Y X ZP ZN VBN VBP VNC VPC

* ------------------------------------------------------------------------------
* Follower pair
* ------------------------------------------------------------------------------
* NMOS follower drives the output PMOS gate, PMOS follower the output NMOS gate
XMN1   VDD  Y    GP   GP   sg13_hv_nmos w=16u  l=4u   ng=4   $ half of MN2, 10 uA, gm/ID 8
XISO1  GP   VDD  VSS       isolbox      w=19u  l=8u          $ own p-well tied to GP
XMP1   VSS  Y    GN   GN   sg13_hv_pmos w=26u  l=2u   ng=4   $ half of MP2, 10 uA, gm/ID 8
XMNB   GP   VBN  VSS  VSS  sg13_hv_nmos w=8u   l=4u   ng=2   $ IB sink, copy of bias diode, long for alpha
XMPB   GN   VBP  VDD  VDD  sg13_hv_pmos w=28u  l=4u   ng=4   $ IB source, copy of bias diode, long for alpha

* ------------------------------------------------------------------------------
* Output pair at X
* ------------------------------------------------------------------------------
XMN2   DN   GN   X    X    sg13_hv_nmos w=32u  l=4u   ng=8   $ 2 x MN1 for IQ = 20 uA, gm 160 uS
XISO2  X    VDD  VSS       isolbox      w=35u  l=8u          $ own p-well tied to X
XMP2   DP   GP   X    X    sg13_hv_pmos w=52u  l=2u   ng=8   $ 2 x MP1 for IQ = 20 uA, gm 160 uS

* ------------------------------------------------------------------------------
* Drain diodes
* ------------------------------------------------------------------------------
* gm/ID near 7 at IQ keeps DN and DP 0.5 V clear of X at ss_cold and 3.0 V
XMPD   DN   DN   VDD  VDD  sg13_hv_pmos w=24u  l=1u   ng=4   $ carries I_N, master of the P mirrors
XMND   DP   DP   VSS  VSS  sg13_hv_nmos w=12u  l=3u   ng=2   $ carries I_P, master of the N mirrors

* ------------------------------------------------------------------------------
* ZP output, single mirrors
* ------------------------------------------------------------------------------
XMPZP  ZP   DN   VDD  VDD  sg13_hv_pmos w=24u  l=1u   ng=4   $ sources I_N, 1:1 with MPD
XMNZP  CZP  DP   VSS  VSS  sg13_hv_nmos w=12u  l=3u   ng=2   $ sinks I_P, 1:1 with MND
XMNZPC ZP   VNC  CZP  CZP  sg13_hv_nmos w=12u  l=1u   ng=2   $ cascode against DIBL as the splitter node swings
XISOZP CZP  VDD  VSS       isolbox      w=15u  l=5u          $ own p-well tied to CZP

* ------------------------------------------------------------------------------
* ZN output, double mirrors
* ------------------------------------------------------------------------------
* The turn-round copies are cascoded so that their drains sit near the
* diodes' own, because a bare copy would see 1.9 V more and gain 3 to 4 %
* from drain-induced barrier lowering, all of it a zero-input offset at ZN.
XMNC1  CN   DP   VSS  VSS  sg13_hv_nmos w=12u  l=3u   ng=2   $ copies I_P into the P turn-round
XMNCC  PC   VNC  CN   CN   sg13_hv_nmos w=12u  l=1u   ng=2   $ cascode, holds CN near DP
XISOC  CN   VDD  VSS       isolbox      w=15u  l=5u          $ own p-well tied to CN
XMPC1  PC   PC   VDD  VDD  sg13_hv_pmos w=24u  l=1u   ng=4   $ turn-round diode, like MPD
XMPZN  ZN   PC   VDD  VDD  sg13_hv_pmos w=24u  l=1u   ng=4   $ sources I_P
XMPC2  CP   DN   VDD  VDD  sg13_hv_pmos w=24u  l=1u   ng=4   $ copies I_N into the N turn-round
XMPCC  NC   VPC  CP   CP   sg13_hv_pmos w=28u  l=2u   ng=4   $ cascode, holds CP near DN
XMNC2  NC   NC   VSS  VSS  sg13_hv_nmos w=12u  l=3u   ng=2   $ turn-round diode, like MND
XMNZN  CZN  NC   VSS  VSS  sg13_hv_nmos w=12u  l=3u   ng=2   $ sinks I_N
XMNZNC ZN   VNC  CZN  CZN  sg13_hv_nmos w=12u  l=1u   ng=2   $ as XMNZPC
XISOZN CZN  VDD  VSS       isolbox      w=15u  l=5u          $ own p-well tied to CZN

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
XCY    Y    VSS  cparasitic c=1f
XCX    X    VSS  cparasitic c=2.5f
XCZP   ZP   VSS  cparasitic c=1f
XCZN   ZN   VSS  cparasitic c=1f
XCGP   GP   VSS  cparasitic c=2.5f
XCGN   GN   VSS  cparasitic c=2f
XCDN   DN   VSS  cparasitic c=2.5f
XCDP   DP   VSS  cparasitic c=2.5f
XCPC   PC   VSS  cparasitic c=2f
XCNC   NC   VSS  cparasitic c=2f
XCCN   CN   VSS  cparasitic c=2f
XCCP   CP   VSS  cparasitic c=1.5f
XCCZP  CZP  VSS  cparasitic c=2f
XCCZN  CZN  VSS  cparasitic c=2f

.ends ccii
