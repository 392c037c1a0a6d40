* ------------------------------------------------------------------------------
* mairect.spice    fully differential precision full-wave rectifier
* ------------------------------------------------------------------------------
* Estimated wire loads on the blocks that stay schematic. Every net carries
* the kit's cparasitic to VSS of 0.5 fF for each device terminal on it, at
* least 1 fF, inside the block that owns the terminals, or here where the
* block has only ports. A net that runs between blocks carries 10 fF more
* here for its route. The core is drawn, so its own nets carry only what its
* extraction gives.

.include bias.spice
.include lshift.spice
.include tgmux.spice
.include core.spice

.subckt mairect VDD VSS VDDD IBIAS VCM INP INN TSTP TSTN
+ SEL_NORM SEL_POS SEL_NEG SEL_ZERO OUTP OUTN

* ------------------------------------------------------------------------------
* Drawn core
* ------------------------------------------------------------------------------
* XCORE comes first because ngspice deals mismatch draws in netlist order, so
* a change to another leaf leaves the core's draws alone.
XCORE  VDD VSS Y1 Y2 VCM VBN VBP VSN VSP VNC OUTP OUTN        core

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XBIAS  VDD VSS IBIAS VBN VBP VSN VSP VNC                      bias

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
* Route loads between blocks
* ------------------------------------------------------------------------------
XWY1   Y1    VSS cparasitic c=10f
XWY2   Y2    VSS cparasitic c=10f
XWOP   OUTP  VSS cparasitic c=10f
XWON   OUTN  VSS cparasitic c=10f
XWVCM  VCM   VSS cparasitic c=10f
XWVBN  VBN   VSS cparasitic c=10f
XWVBP  VBP   VSS cparasitic c=10f
XWVSN  VSN   VSS cparasitic c=10f
XWVSP  VSP   VSS cparasitic c=10f
XWVNC  VNC   VSS cparasitic c=10f
XWN    NORM  VSS cparasitic c=10f
XWNB   NORMB VSS cparasitic c=10f
XWP    POS   VSS cparasitic c=10f
XWPB   POSB  VSS cparasitic c=10f
XWM    NEG   VSS cparasitic c=10f
XWMB   NEGB  VSS cparasitic c=10f
XWZ    ZERO  VSS cparasitic c=10f
XWZB   ZEROB VSS cparasitic c=10f

* ------------------------------------------------------------------------------
* Terminal loads of the mux and the shifter outputs
* ------------------------------------------------------------------------------
* Every net of tgmux is a port and the shifters' outputs are ports, so their
* 0.5 fF per device terminal is placed here.
XTY1   Y1    VSS cparasitic c=4f                          $ eight switch terminals
XTY2   Y2    VSS cparasitic c=4f
XTINP  INP   VSS cparasitic c=1f
XTINN  INN   VSS cparasitic c=1f
XTTSP  TSTP  VSS cparasitic c=2f
XTTSN  TSTN  VSS cparasitic c=2f
XTVCM  VCM   VSS cparasitic c=2f
XTN    NORM  VSS cparasitic c=2f                          $ two shifter drains, two switch gates
XTNB   NORMB VSS cparasitic c=2f
XTP    POS   VSS cparasitic c=2f
XTPB   POSB  VSS cparasitic c=2f
XTM    NEG   VSS cparasitic c=2f
XTMB   NEGB  VSS cparasitic c=2f
XTZ    ZERO  VSS cparasitic c=2f
XTZB   ZEROB VSS cparasitic c=2f

.ends mairect
