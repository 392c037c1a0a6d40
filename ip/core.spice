* ------------------------------------------------------------------------------
* core.spice    drawn core: conveyor pair, rectifiers, transresistors
* ------------------------------------------------------------------------------
* The nets X, ZP1, ZP2, ZN1 and ZN2 stay inside. ZN1 and ZN2 are second Z+
* copies, so ZN1 = ZP1 = +iX and ZN2 = ZP2 = -iX. The layout draws this cell
* whole, so its blocks carry no wire loads and its wiring comes from the
* extraction.

.include ccii.spice
.include rect_pos.spice
.include rect_neg.spice
.include transres.spice

.subckt core VDD VSS Y1 Y2 VCM VBN VBP VSN VSP VNC VPC OUTP OUTN

* ------------------------------------------------------------------------------
* Conveyor pair with joined X ports
* ------------------------------------------------------------------------------
XCC1   VDD VSS Y1 X ZP1 ZN1 VBN VBP VNC VPC                   ccii
XCC2   VDD VSS Y2 X ZP2 ZN2 VBN VBP VNC VPC                   ccii

* ------------------------------------------------------------------------------
* Rectifiers and transresistors
* ------------------------------------------------------------------------------
XRP    VDD VSS ZP1 ZP2 OUTP VSN VSP                           rect_pos
XRN    VDD VSS ZN1 ZN2 OUTN VSN VSP VNC                       rect_neg
XT     VDD VSS OUTP OUTN VCM VBN VBP                          transres

.ends core
