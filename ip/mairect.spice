* ------------------------------------------------------------------------------
* mairect.spice    fully differential precision full-wave rectifier
* ------------------------------------------------------------------------------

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
XCORE  VDD VSS Y1 Y2 VCM VBN VBP VSN VSP VNC VPC OUTP OUTN    core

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

.ends mairect
