* ------------------------------------------------------------------------------
* lshift.spice    level shifter, 1.2 V logic to 3.3 V
* ------------------------------------------------------------------------------

.subckt lshift VDDD VDD VSS IN OUT OUTB

* ------------------------------------------------------------------------------
* Input inverter on VDDD
* ------------------------------------------------------------------------------
* Currents are drain currents with the drain at half the device's supply.
XMIP  inb   IN    VDDD  VDDD  sg13_hv_pmos  w=2u    l=0.5u  ng=1  $ 9 uA at ss_cold, charges the XMN2 gate in under 1 ns
XMIN  inb   IN    VSS   VSS   sg13_hv_nmos  w=1u    l=0.6u  ng=1  $ 20 uA at ss_cold, turns XMN2 off before LAT rises

* ------------------------------------------------------------------------------
* Pull-downs and cross-coupled latch
* ------------------------------------------------------------------------------
* Sized at ss_cold with VDDD = 1.08 V and VDD = 3.6 V, where the latch PMOS is
* 1.5 times stronger than at 3.0 V and the pull-down has only 0.4 V overdrive.
* The latch PMOS are 0.3 um wide, the narrowest that the kit's pmosHV cell
* draws, and 4.5 um long to keep them weak.
XMN1  latb  IN    VSS   VSS   sg13_hv_nmos  w=2u    l=0.6u  ng=1  $ 50 uA at ss_cold, 5.4 times the latch PMOS at 3.6 V
XMN2  lat   inb   VSS   VSS   sg13_hv_nmos  w=2u    l=0.6u  ng=1  $ matches XMN1
XMP1  latb  lat   VDD   VDD   sg13_hv_pmos  w=0.3u  l=4.5u  ng=1  $ 9.3 uA at ss_cold and 3.6 V, weak, small gate load
XMP2  lat   latb  VDD   VDD   sg13_hv_pmos  w=0.3u  l=4.5u  ng=1  $ matches XMP1

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------
* OUT drives two NMOS switch gates and OUTB two PMOS switch gates, 31 and 14 fF
* of gate charge over a full swing with their routes.
XMOP  OUT   latb  VDD   VDD   sg13_hv_pmos  w=1.2u  l=0.5u  ng=1  $ 117 uA at ss_hot and 3.0 V, half a swing of OUT in about 0.5 ns
XMON  OUT   latb  VSS   VSS   sg13_hv_nmos  w=0.6u  l=0.6u  ng=1  $ 136 uA at ss_hot and 3.0 V, balances XMOP
XMBP  OUTB  lat   VDD   VDD   sg13_hv_pmos  w=1.2u  l=0.5u  ng=1  $ as XMOP
XMBN  OUTB  lat   VSS   VSS   sg13_hv_nmos  w=0.6u  l=0.6u  ng=1  $ as XMON

.ends lshift
