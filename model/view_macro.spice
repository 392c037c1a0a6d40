* ------------------------------------------------------------------------------
* view_macro.spice    Verilog-A view in the macro's subcircuit
* ------------------------------------------------------------------------------
* Stands in for ip/mairect.spice in a bench, in normal mode. The deck loads
* build/mairect.osdi and defines the model card mairect_view.

.subckt mairect VDD VSS VDDD IBIAS VCM INP INN TSTP TSTN
+ SEL_NORM SEL_POS SEL_NEG SEL_ZERO OUTP OUTN

NVIEW  INP INN VCM OUTP OUTN VDD VSS                          mairect_view

* The bench's 10 uA into IBIAS needs a path to VSS. 80 kOhm holds the pin
* near the bias diode's level.
RBIAS  IBIAS   VSS     80k

.ends mairect
