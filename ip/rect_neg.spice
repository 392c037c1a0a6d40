* ------------------------------------------------------------------------------
* rect_neg.spice    negative full-wave current rectifier
* ------------------------------------------------------------------------------
* The same splitters as rect_pos, keeping the PMOS halves. Their sum is
* mirrored by NMOS so that OUT is sunk by sqrt(i^2 + 4 Is^2). The NMOS halves
* are dumped to VDD.
*
* The mirror output is cascoded because a bare NMOS copy gained 10 % over the
* 0.9 V between its diode and OUT, from drain-induced barrier lowering at low
* current. VNC puts MNO at the diode's own drain voltage near 15 uA, where
* MNK has the current density of the VNC diodes.

.subckt rect_neg VDD VSS ZA ZB OUT VSN VSP VNC

* ------------------------------------------------------------------------------
* Splitters
* ------------------------------------------------------------------------------
XMNA   VDD  VSN  ZA   VSS  sg13_hv_nmos w=2u    l=0.6u ng=1   $ dump half, matches the bias replica
XMPA   K    VSP  ZA   VDD  sg13_hv_pmos w=2u    l=0.5u ng=1   $ weak inversion at Is, small for the splitter node
XMNB   VDD  VSN  ZB   VSS  sg13_hv_nmos w=2u    l=0.6u ng=1   $ as MNA
XMPB   K    VSP  ZB   VDD  sg13_hv_pmos w=2u    l=0.5u ng=1   $ as MPA

* ------------------------------------------------------------------------------
* Output mirror
* ------------------------------------------------------------------------------
XMNK   K    K    VSS  VSS  sg13_hv_nmos w=24u   l=4u   ng=4   $ four times the first area at 66 uA full scale, long against DIBL
XMNO   KC   K    VSS  VSS  sg13_hv_nmos w=24u   l=4u   ng=4   $ 1:1 with MNK
XMNOC  OUT  VNC  KC   VSS  sg13_hv_nmos w=12u   l=2u   ng=2   $ cascode at the density of the VNC diodes near 15 uA

.ends rect_neg
