* ------------------------------------------------------------------------------
* tgmux.spice    transmission-gate input mux ahead of the Y ports
* ------------------------------------------------------------------------------

.subckt tgmux VDD VSS INP INN TSTP TSTN VCM Y1 Y2 NORM NORMB POS POSB NEG NEGB ZERO ZEROB

* ------------------------------------------------------------------------------
* Sizes and wells
* ------------------------------------------------------------------------------
* NMOS 3u/0.6u and PMOS 3u/0.4u give the worst Ron at ss_hot, 1.46 kOhm at VCM
* and 1.52 kOhm at VCM + 100 mV, against 2 kOhm. Dropping either width to 2u
* leaves under 15 % margin there, and any extra width only loads Y. The NMOS
* length is the 0.6 um floor for 3.3 V, the PMOS length the kit minimum.
* Two fingers put the shared inner diffusion, the smaller one, on the input
* side, since the input-to-well junction is the one that loads Y.
* Every p-well and n-well is tied to its Y terminal, so Ron has no body
* effect. Each isolbox has its deep n-well on VDD.
* Because the bodies follow Y, the gate oxide of every open switch and every
* isolbox well load Y, about 90 fF on each of Y1 and Y2. An open switch's
* input junction is forward-biased whenever its input and Y differ in the
* conducting direction, about 3 nA per junction at 0.4 V and 125 C.
* Every net is a port, so the wire loads are placed at the top level and no
* cparasitic is needed here.

* ------------------------------------------------------------------------------
* Y1 switches
* ------------------------------------------------------------------------------

XMN_NORM1   INP   NORM   Y1  Y1   sg13_hv_nmos  w=3u    l=0.6u  ng=2
XMP_NORM1   INP   NORMB  Y1  Y1   sg13_hv_pmos  w=3u    l=0.4u  ng=2
XISO_NORM1  Y1    VDD    VSS      isolbox       w=6u    l=4.6u

XMN_POS1    TSTP  POS    Y1  Y1   sg13_hv_nmos  w=3u    l=0.6u  ng=2
XMP_POS1    TSTP  POSB   Y1  Y1   sg13_hv_pmos  w=3u    l=0.4u  ng=2
XISO_POS1   Y1    VDD    VSS      isolbox       w=6u    l=4.6u

XMN_NEG1    TSTN  NEG    Y1  Y1   sg13_hv_nmos  w=3u    l=0.6u  ng=2
XMP_NEG1    TSTN  NEGB   Y1  Y1   sg13_hv_pmos  w=3u    l=0.4u  ng=2
XISO_NEG1   Y1    VDD    VSS      isolbox       w=6u    l=4.6u

XMN_ZERO1   VCM   ZERO   Y1  Y1   sg13_hv_nmos  w=3u    l=0.6u  ng=2
XMP_ZERO1   VCM   ZEROB  Y1  Y1   sg13_hv_pmos  w=3u    l=0.4u  ng=2
XISO_ZERO1  Y1    VDD    VSS      isolbox       w=6u    l=4.6u

* ------------------------------------------------------------------------------
* Y2 switches
* ------------------------------------------------------------------------------

XMN_NORM2   INN   NORM   Y2  Y2   sg13_hv_nmos  w=3u    l=0.6u  ng=2
XMP_NORM2   INN   NORMB  Y2  Y2   sg13_hv_pmos  w=3u    l=0.4u  ng=2
XISO_NORM2  Y2    VDD    VSS      isolbox       w=6u    l=4.6u

XMN_POS2    TSTN  POS    Y2  Y2   sg13_hv_nmos  w=3u    l=0.6u  ng=2
XMP_POS2    TSTN  POSB   Y2  Y2   sg13_hv_pmos  w=3u    l=0.4u  ng=2
XISO_POS2   Y2    VDD    VSS      isolbox       w=6u    l=4.6u

XMN_NEG2    TSTP  NEG    Y2  Y2   sg13_hv_nmos  w=3u    l=0.6u  ng=2
XMP_NEG2    TSTP  NEGB   Y2  Y2   sg13_hv_pmos  w=3u    l=0.4u  ng=2
XISO_NEG2   Y2    VDD    VSS      isolbox       w=6u    l=4.6u

XMN_ZERO2   VCM   ZERO   Y2  Y2   sg13_hv_nmos  w=3u    l=0.6u  ng=2
XMP_ZERO2   VCM   ZEROB  Y2  Y2   sg13_hv_pmos  w=3u    l=0.4u  ng=2
XISO_ZERO2  Y2    VDD    VSS      isolbox       w=6u    l=4.6u

.ends tgmux
