* ------------------------------------------------------------------------------
* transres.spice    2-MOSFET transresistor pair referenced to VCM
* ------------------------------------------------------------------------------
* Each output is the conveyor's own output pair with its drain diodes, wells
* and ties, its gates held by one replica of the follower pair at VCM. OUTA
* and OUTB then obey the X-port V-I function with the gates fixed instead of
* X, so every size and every well tie of an output pair must stay equal to
* its ccii counterpart. The two outputs share the replica, so its offset is
* common to both and cancels between OUTP and OUTN.

.subckt transres VDD VSS OUTA OUTB VCM VBN VBP

* ------------------------------------------------------------------------------
* Shared replica follower pair
* ------------------------------------------------------------------------------
XMN1   VDD  VCM  GP   GP   sg13_hv_nmos w=16u   l=4u   ng=4   $ ccii MN1 at 2/3 of its fingers, IB
XMP1   VSS  VCM  GN   GN   sg13_hv_pmos w=26u   l=2u   ng=4   $ ccii MP1 at 2/3 of its fingers, IB
XMNB   GP   VBN  VSS  VSS  sg13_hv_nmos w=8u    l=4u   ng=2   $ ccii MNB at 2/3 of its fingers
XMPB   GN   VBP  VDD  VDD  sg13_hv_pmos w=28u   l=4u   ng=4   $ ccii MPB at 2/3 of its fingers

* ------------------------------------------------------------------------------
* Output pair A and its drain diodes
* ------------------------------------------------------------------------------
XMN2A  DNA  GN   OUTA OUTA sg13_hv_nmos w=30.4u l=2u   ng=16  $ as ccii MN2
XMP2A  DPA  GP   OUTA OUTA sg13_hv_pmos w=49.6u l=1u   ng=16  $ as ccii MP2
XMPDA  DNA  DNA  VDD  VDD  sg13_hv_pmos w=48u   l=1u   ng=8   $ as ccii MPD, so MN2A sees the same drain
XMNDA  DPA  DPA  VSS  VSS  sg13_hv_nmos w=24u   l=3u   ng=4   $ as ccii MND, so MP2A sees the same drain

* ------------------------------------------------------------------------------
* Output pair B and its drain diodes
* ------------------------------------------------------------------------------
XMN2B  DNB  GN   OUTB OUTB sg13_hv_nmos w=30.4u l=2u   ng=16  $ as MN2A
XMP2B  DPB  GP   OUTB OUTB sg13_hv_pmos w=49.6u l=1u   ng=16  $ as MP2A
XMPDB  DNB  DNB  VDD  VDD  sg13_hv_pmos w=48u   l=1u   ng=8   $ as MPDA
XMNDB  DPB  DPB  VSS  VSS  sg13_hv_nmos w=24u   l=3u   ng=4   $ as MNDA

.ends transres
