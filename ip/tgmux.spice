* ------------------------------------------------------------------------------
* tgmux.spice    transmission-gate input mux ahead of the Y ports
* ------------------------------------------------------------------------------

.subckt tgmux VDD VSS INP INN TSTP TSTN VCM Y1 Y2 NORM NORMB POS POSB NEG NEGB ZERO ZEROB

* ------------------------------------------------------------------------------
* Bodies and sizes
* ------------------------------------------------------------------------------
* NMOS bodies are on VSS and PMOS n-wells on VDD, so no junction of an open
* switch conducts while its pin sits anywhere between the rails. A test pin
* tied to a rail on the board then leaves the carrier path alone.
* A closed switch carries the full body effect at VCM. At ss_hot a 10 um NMOS
* alone gives 1.14 kOhm there and a 10 um PMOS alone 3.3 kOhm, so the NMOS is
* the wide device and the PMOS holds Ron down towards the top of the range.
* Y is on the shared inner diffusion, the smaller one. In normal mode the
* switches load each Y port with 22 fF.
* The drawn cell's extraction holds its wiring and n-well junction, so no
* wire load is placed here.

* ------------------------------------------------------------------------------
* Y1 switches
* ------------------------------------------------------------------------------

XMN_NORM1   Y1    NORM   INP   VSS  sg13_hv_nmos  w=7u  l=0.6u  ng=2  $ 1.47 kOhm at VCM at ss_hot, 1.67 kOhm at 6 um
XMP_NORM1   Y1    NORMB  INP   VDD  sg13_hv_pmos  w=2u  l=0.4u  ng=2  $ 1.78 kOhm at VCM + 100 mV at ss_hot, over 2 without it

XMN_POS1    Y1    POS    TSTP  VSS  sg13_hv_nmos  w=7u  l=0.6u  ng=2  $ as XMN_NORM1
XMP_POS1    Y1    POSB   TSTP  VDD  sg13_hv_pmos  w=2u  l=0.4u  ng=2  $ as XMP_NORM1

XMN_NEG1    Y1    NEG    TSTN  VSS  sg13_hv_nmos  w=7u  l=0.6u  ng=2  $ as XMN_NORM1
XMP_NEG1    Y1    NEGB   TSTN  VDD  sg13_hv_pmos  w=2u  l=0.4u  ng=2  $ as XMP_NORM1

XMN_ZERO1   Y1    ZERO   VCM   VSS  sg13_hv_nmos  w=7u  l=0.6u  ng=2  $ as XMN_NORM1
XMP_ZERO1   Y1    ZEROB  VCM   VDD  sg13_hv_pmos  w=2u  l=0.4u  ng=2  $ as XMP_NORM1

* ------------------------------------------------------------------------------
* Y2 switches
* ------------------------------------------------------------------------------

XMN_NORM2   Y2    NORM   INN   VSS  sg13_hv_nmos  w=7u  l=0.6u  ng=2  $ as XMN_NORM1
XMP_NORM2   Y2    NORMB  INN   VDD  sg13_hv_pmos  w=2u  l=0.4u  ng=2  $ as XMP_NORM1

XMN_POS2    Y2    POS    TSTN  VSS  sg13_hv_nmos  w=7u  l=0.6u  ng=2  $ as XMN_NORM1
XMP_POS2    Y2    POSB   TSTN  VDD  sg13_hv_pmos  w=2u  l=0.4u  ng=2  $ as XMP_NORM1

XMN_NEG2    Y2    NEG    TSTP  VSS  sg13_hv_nmos  w=7u  l=0.6u  ng=2  $ as XMN_NORM1
XMP_NEG2    Y2    NEGB   TSTP  VDD  sg13_hv_pmos  w=2u  l=0.4u  ng=2  $ as XMP_NORM1

XMN_ZERO2   Y2    ZERO   VCM   VSS  sg13_hv_nmos  w=7u  l=0.6u  ng=2  $ as XMN_NORM1
XMP_ZERO2   Y2    ZEROB  VCM   VDD  sg13_hv_pmos  w=2u  l=0.4u  ng=2  $ as XMP_NORM1

.ends tgmux
