* ------------------------------------------------------------------------------
* mairect.spice    fully differential precision full-wave rectifier
* ------------------------------------------------------------------------------
* Estimated wire loads, until the core is drawn. Every net carries the kit's
* cparasitic to VSS of 0.5 fF for each device terminal on it, at least 1 fF,
* inside the block that owns the terminals. A net that runs between blocks
* carries 10 fF more here for its route. Each isolated p-well is an isolbox
* 3 um wider and 4 um longer than its device, the active area with contacts
* and the well border.

.include bias.spice
.include lshift.spice
.include tgmux.spice
.include ccii.spice
.include rect_pos.spice
.include rect_neg.spice
.include transres.spice

.subckt mairect VDD VSS VDDD IBIAS VCM INP INN TSTP TSTN
+ SEL_NORM SEL_POS SEL_NEG SEL_ZERO OUTP OUTN

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XBIAS  VDD VSS IBIAS VBN VBP VSN VSP VNC VPC                  bias

* ------------------------------------------------------------------------------
* Select level shifters and input mux
* ------------------------------------------------------------------------------
XLSN   VDDD VDD VSS SEL_NORM NORM NORMB                       lshift
XLSP   VDDD VDD VSS SEL_POS  POS  POSB                        lshift
XLSM   VDDD VDD VSS SEL_NEG  NEG  NEGB                        lshift
XLSZ   VDDD VDD VSS SEL_ZERO ZERO ZEROB                       lshift
XMUX   VDD VSS INP INN TSTP TSTN VCM Y1 Y2
+      NORM NORMB POS POSB NEG NEGB ZERO ZEROB                tgmux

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
XTA    VDD VSS OUTP VCM VBN VBP                               transres
XTB    VDD VSS OUTN VCM VBN VBP                               transres

* ------------------------------------------------------------------------------
* Route loads between blocks
* ------------------------------------------------------------------------------
XWY1   Y1    VSS cparasitic c=10f
XWY2   Y2    VSS cparasitic c=10f
XWX    X     VSS cparasitic c=10f
XWZP1  ZP1   VSS cparasitic c=10f
XWZP2  ZP2   VSS cparasitic c=10f
XWZN1  ZN1   VSS cparasitic c=10f
XWZN2  ZN2   VSS cparasitic c=10f
XWOP   OUTP  VSS cparasitic c=10f
XWON   OUTN  VSS cparasitic c=10f
XWVCM  VCM   VSS cparasitic c=10f
XWVBN  VBN   VSS cparasitic c=10f
XWVBP  VBP   VSS cparasitic c=10f
XWVSN  VSN   VSS cparasitic c=10f
XWVSP  VSP   VSS cparasitic c=10f
XWVNC  VNC   VSS cparasitic c=10f
XWVPC  VPC   VSS cparasitic c=10f
XWN    NORM  VSS cparasitic c=10f
XWNB   NORMB VSS cparasitic c=10f
XWP    POS   VSS cparasitic c=10f
XWPB   POSB  VSS cparasitic c=10f
XWM    NEG   VSS cparasitic c=10f
XWMB   NEGB  VSS cparasitic c=10f
XWZ    ZERO  VSS cparasitic c=10f
XWZB   ZEROB VSS cparasitic c=10f

.ends mairect
