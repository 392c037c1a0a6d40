* ------------------------------------------------------------------------------
* rect_pos.spice    positive full-wave current rectifier
* ------------------------------------------------------------------------------
* Each input is split by a complementary common-gate pair at the standing
* current Is, so the two halves multiply to Is squared. The NMOS halves of both
* inputs are summed and mirrored into OUT, giving sqrt(i^2 + 4 Is^2). The PMOS
* halves are dumped to VSS.

.subckt rect_pos VDD VSS ZA ZB OUT VSN VSP

* ------------------------------------------------------------------------------
* Splitters
* ------------------------------------------------------------------------------
XMNA   K    VSN  ZA   ZA   sg13_hv_nmos w=2u   l=0.6u ng=1   $ weak inversion at Is, small for the splitter node
XISOA  ZA   VDD  VSS       isolbox      w=5u   l=4.6u        $ own p-well tied to ZA
XMPA   VSS  VSP  ZA   ZA   sg13_hv_pmos w=2u   l=0.5u ng=1   $ dump half, matches the bias replica
XMNB   K    VSN  ZB   ZB   sg13_hv_nmos w=2u   l=0.6u ng=1   $ as MNA
XISOB  ZB   VDD  VSS       isolbox      w=5u   l=4.6u        $ own p-well tied to ZB
XMPB   VSS  VSP  ZB   ZB   sg13_hv_pmos w=2u   l=0.5u ng=1   $ as MPA

* ------------------------------------------------------------------------------
* Output mirror
* ------------------------------------------------------------------------------
XMPK   K    K    VDD  VDD  sg13_hv_pmos w=16u  l=1u   ng=2   $ gm/ID 5 at 33 uA full scale
XMPO   OUT  K    VDD  VDD  sg13_hv_pmos w=16u  l=1u   ng=2   $ 1:1 with MPK, sources into OUT

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
XCZA   ZA   VSS  cparasitic c=2.5f
XCZB   ZB   VSS  cparasitic c=2.5f
XCK    K    VSS  cparasitic c=2.5f
XCOUT  OUT  VSS  cparasitic c=1f

.ends rect_pos
