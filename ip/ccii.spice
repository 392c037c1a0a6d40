* ------------------------------------------------------------------------------
* ccii.spice    class-AB second-generation current conveyor
* ------------------------------------------------------------------------------
* Sizes from doc/gmid_tt.md. The follower pair runs at IB = 10 uA and the
* output pair at IQ = 20 uA, both near gm/ID = 8, so the translinear loop sets
* IQ = 2 IB by the 2:1 aspect ratio and Rx = 1 / (gm_n + gm_p), about 3 kOhm.
* Bodies are tied to sources wherever a source leaves its rail.

.subckt ccii VDD VSS Y X ZP ZN VBN VBP

* ------------------------------------------------------------------------------
* Follower pair
* ------------------------------------------------------------------------------
* NMOS follower drives the output PMOS gate, PMOS follower the output NMOS gate
XMN1   VDD  Y    GP   GP   sg13_hv_nmos w=8u   l=2u   ng=2   $ half of MN2, 10 uA, gm/ID 8
XISO1  GP   VDD  VSS       isolbox      w=11u  l=6u          $ own p-well tied to GP
XMP1   VSS  Y    GN   GN   sg13_hv_pmos w=13u  l=1u   ng=2   $ half of MP2, 10 uA, gm/ID 8
XMNB   GP   VBN  VSS  VSS  sg13_hv_nmos w=8u   l=2u   ng=2   $ IB sink, copy of bias diode, long for alpha
XMPB   GN   VBP  VDD  VDD  sg13_hv_pmos w=14u  l=2u   ng=2   $ IB source, copy of bias diode, long for alpha

* ------------------------------------------------------------------------------
* Output pair at X
* ------------------------------------------------------------------------------
XMN2   DN   GN   X    X    sg13_hv_nmos w=16u  l=2u   ng=4   $ 2 x MN1 for IQ = 20 uA, gm 160 uS
XISO2  X    VDD  VSS       isolbox      w=19u  l=6u          $ own p-well tied to X
XMP2   DP   GP   X    X    sg13_hv_pmos w=26u  l=1u   ng=4   $ 2 x MP1 for IQ = 20 uA, gm 160 uS

* ------------------------------------------------------------------------------
* Drain diodes
* ------------------------------------------------------------------------------
* gm/ID near 7 at IQ keeps DN and DP 0.5 V clear of X at ss_cold and 3.0 V
XMPD   DN   DN   VDD  VDD  sg13_hv_pmos w=12u  l=1u   ng=2   $ carries I_N, master of the P mirrors
XMND   DP   DP   VSS  VSS  sg13_hv_nmos w=8u   l=2u   ng=2   $ carries I_P, master of the N mirrors

* ------------------------------------------------------------------------------
* ZP output, single mirrors
* ------------------------------------------------------------------------------
XMPZP  ZP   DN   VDD  VDD  sg13_hv_pmos w=12u  l=1u   ng=2   $ sources I_N, 1:1 with MPD
XMNZP  ZP   DP   VSS  VSS  sg13_hv_nmos w=8u   l=2u   ng=2   $ sinks I_P, 1:1 with MND

* ------------------------------------------------------------------------------
* ZN output, double mirrors
* ------------------------------------------------------------------------------
XMNC1  PC   DP   VSS  VSS  sg13_hv_nmos w=8u   l=2u   ng=2   $ copies I_P into the P turn-round
XMPC1  PC   PC   VDD  VDD  sg13_hv_pmos w=12u  l=1u   ng=2   $ turn-round diode, like MPD
XMPZN  ZN   PC   VDD  VDD  sg13_hv_pmos w=12u  l=1u   ng=2   $ sources I_P
XMPC2  NC   DN   VDD  VDD  sg13_hv_pmos w=12u  l=1u   ng=2   $ copies I_N into the N turn-round
XMNC2  NC   NC   VSS  VSS  sg13_hv_nmos w=8u   l=2u   ng=2   $ turn-round diode, like MND
XMNZN  ZN   NC   VSS  VSS  sg13_hv_nmos w=8u   l=2u   ng=2   $ sinks I_N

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

.ends ccii
