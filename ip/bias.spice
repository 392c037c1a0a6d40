* ------------------------------------------------------------------------------
* bias.spice    bias lines from the 10 uA reference
* ------------------------------------------------------------------------------
* VBN and VBP set IB = 10 uA in every replica current source and 1.5 IB in
* the conveyors' wider ones. VNC holds the NMOS cascodes of the conveyors and
* of rect_neg, and VPC the PMOS cascodes of the Z copies. VSN and VSP
* set the rectifier splitters, whose complementary common-gate pairs copy the
* stack at the foot of this file at the standing current Is.

.subckt bias VDD VSS IBIAS VBN VBP VSN VSP VNC VPC

* ------------------------------------------------------------------------------
* Reference and follower lines
* ------------------------------------------------------------------------------
* Long devices at gm/ID 5.8 keep the IB sources' mismatch off the followers
XMNR   IBIAS IBIAS VSS  VSS  sg13_hv_nmos w=8u    l=4u  ng=2   $ takes the 10 uA reference
XMNP   VBP   IBIAS VSS  VSS  sg13_hv_nmos w=4u    l=4u  ng=1   $ half of MNR, 5 uA into the PMOS line
XMPR   VBP   VBP   VDD  VDD  sg13_hv_pmos w=14u   l=4u  ng=2   $ master of every IB source, at IB density
XMPN   VBN   VBP   VDD  VDD  sg13_hv_pmos w=14u   l=4u  ng=2   $ 1:1 copy, 5 uA into the NMOS line
XMNN   VBN   VBN   VSS  VSS  sg13_hv_nmos w=4u    l=4u  ng=1   $ master of every IB sink, keeps the pin off them

* ------------------------------------------------------------------------------
* NMOS cascode line
* ------------------------------------------------------------------------------
* Two diodes at the current density of 15 uA in the rect_neg mirror, so its
* cascoded copy sees its diode's own drain voltage near 15 uA, a quarter of
* its 66 uA full scale
XMPC   VNC   VBP   VDD  VDD  sg13_hv_pmos w=14u   l=4u  ng=2   $ as MPR, 5 uA
XMNC1  VNC   VNC   NC1  VSS  sg13_hv_nmos w=4u    l=2u  ng=1   $ upper diode, body on VSS as the cascodes
XMNC2  NC1   NC1   VSS  VSS  sg13_hv_nmos w=4u    l=2u  ng=1   $ lower diode, as XMNC1

* ------------------------------------------------------------------------------
* Splitter stack at Is
* ------------------------------------------------------------------------------
* The NMOS and PMOS diodes in series set VSN - VSP to VGSn(Is) + VSGp(Is), so
* the two halves of a splitter multiply to Is squared. With the splitter
* bodies at the rails both diodes carry their body effect, which leaves
* little room for MPS at ss_cold and 3.0 V, so the foot is a wide NMOS in
* weak inversion. It puts each splitter node at 1.7 V at tt and 1.8 V at
* ss_cold, where MPS keeps 0.16 V.
XMPS   VSN   VBP   VDD  VDD  sg13_hv_pmos w=0.3u  l=4u  ng=1   $ 1/47 of MPR, Is = 0.15 uA at tt
XMNS   VSN   VSN   SM   VSS  sg13_hv_nmos w=2u    l=0.6u ng=1  $ replica of the splitter NMOS, body on VSS
XMPSS  VSP   VSP   SM   VDD  sg13_hv_pmos w=2u    l=0.5u ng=1  $ replica of the splitter PMOS
XMNL   VSP   VSP   VSS  VSS  sg13_hv_nmos w=10u   l=1u  ng=1   $ level foot, deep weak inversion at Is

* ------------------------------------------------------------------------------
* PMOS cascode line
* ------------------------------------------------------------------------------
* A diode replica of MPD under one of the Z cascode, both at the Z mirrors'
* current density, so each PMOS Z copy works at its master's drain voltage
XMPC1  PC1   PC1   VDD  VDD  sg13_hv_pmos w=3u    l=1u  ng=1   $ MPD at 1/16 of its width and current
XMPC2  VPC   VPC   PC1  VDD  sg13_hv_pmos w=1.5u  l=0.5u ng=1  $ Z cascode at 1/16, body on VDD as the cascodes
XMNPC  VPC   VBN   VSS  VSS  sg13_hv_nmos w=2u    l=4u  ng=1   $ half of MNN, 2.5 uA

.ends bias
