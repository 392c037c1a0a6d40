* ------------------------------------------------------------------------------
* block_loads.spice    estimated loads around the drawn blocks
* ------------------------------------------------------------------------------
* The core's block schematics are bare for LVS, so the ccii and rect benches
* load them here as the schematic estimate did before the core was drawn.
* Each port gets the kit's cparasitic of 0.5 fF for each device terminal on
* it, at least 1 fF, plus 10 fF for its route, and the isolated p-well on X
* gets the kit's isolbox junctions at its drawn outline. A wrapper reaches
* ports alone, so inner nets (GP, GN, DN, DP and the mirror nodes) carry only
* their devices' own junctions here. The extracted core carries them all.

.include ../ip/ccii.spice
.include ../ip/rect_pos.spice
.include ../ip/rect_neg.spice

* ------------------------------------------------------------------------------
* Conveyor
* ------------------------------------------------------------------------------
.subckt ccii_loaded VDD VSS Y X ZP ZN VBN VBP VNC VPC
XCC    VDD VSS Y X ZP ZN VBN VBP VNC VPC ccii
XCY    Y    VSS  cparasitic c=11f
XCX    X    VSS  cparasitic c=12.5f
XCZP   ZP   VSS  cparasitic c=11f
XCZN   ZN   VSS  cparasitic c=11f
* outline of MN2's isolation ring in the drawn core
XISOX  X    VDD  VSS       isolbox      w=79.86u l=8.44u
.ends ccii_loaded

* ------------------------------------------------------------------------------
* Rectifiers
* ------------------------------------------------------------------------------
.subckt rect_pos_loaded VDD VSS ZA ZB OUT VSN VSP
XRP    VDD VSS ZA ZB OUT VSN VSP rect_pos
XCZA   ZA   VSS  cparasitic c=12.5f
XCZB   ZB   VSS  cparasitic c=12.5f
XCOUT  OUT  VSS  cparasitic c=11f
.ends rect_pos_loaded

.subckt rect_neg_loaded VDD VSS ZA ZB OUT VSN VSP VNC
XRN    VDD VSS ZA ZB OUT VSN VSP VNC rect_neg
XCZA   ZA   VSS  cparasitic c=12.5f
XCZB   ZB   VSS  cparasitic c=12.5f
XCOUT  OUT  VSS  cparasitic c=11f
.ends rect_neg_loaded
