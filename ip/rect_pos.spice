* ------------------------------------------------------------------------------
* rect_pos.spice    positive full-wave current rectifier
* ------------------------------------------------------------------------------
* Each input is split by a complementary common-gate pair at the standing
* current Is, so the two halves multiply to Is squared. The NMOS halves of both
* inputs are summed and mirrored into OUT, giving sqrt(i^2 + 4 Is^2). The PMOS
* halves are dumped to VSS.
*
* The splitter bodies sit on the rails, as in the bias replica. In weak
* inversion the product of the halves then still does not depend on the
* splitter node, which swings n times less than with each body on its source.

.subckt rect_pos VDD VSS ZA ZB OUT VSN VSP

* ------------------------------------------------------------------------------
* Splitters
* ------------------------------------------------------------------------------
XMNA   K    VSN  ZA   VSS  sg13_hv_nmos w=2u    l=0.6u ng=1   $ weak inversion at Is, small for the splitter node
XMPA   VSS  VSP  ZA   VDD  sg13_hv_pmos w=2u    l=0.5u ng=1   $ dump half, matches the bias replica
XMNB   K    VSN  ZB   VSS  sg13_hv_nmos w=2u    l=0.6u ng=1   $ as MNA
XMPB   VSS  VSP  ZB   VDD  sg13_hv_pmos w=2u    l=0.5u ng=1   $ as MPA

* ------------------------------------------------------------------------------
* Output mirror
* ------------------------------------------------------------------------------
XMPK   K    K    VDD  VDD  sg13_hv_pmos w=32u   l=2u   ng=4   $ four times the first area at 66 uA full scale, for matching
XMPO   OUT  K    VDD  VDD  sg13_hv_pmos w=32u   l=2u   ng=4   $ 1:1 with MPK, sources into OUT

.ends rect_pos
