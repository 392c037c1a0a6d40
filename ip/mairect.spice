* ------------------------------------------------------------------------------
* mairect.spice    fully differential precision full-wave rectifier
* ------------------------------------------------------------------------------
* Every leaf is drawn, so its own nets and terminals carry only what its
* extraction gives. Only the routes between the leaves are estimates, 10 fF
* of the kit's cparasitic to VSS on each net that runs between blocks, until
* the leaves are assembled into one drawn cell.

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

.ends mairect
