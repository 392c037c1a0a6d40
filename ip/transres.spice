* ------------------------------------------------------------------------------
* transres.spice    2-MOSFET transresistor referenced to VCM
* ------------------------------------------------------------------------------
* The conveyor's own output pair, with its drain diodes, wells and ties, and
* its gates held by a replica of the follower pair at VCM. OUT then obeys the
* X-port V-I function with the gates fixed instead of X, so every size and
* every well tie here must stay equal to its ccii counterpart.

.subckt transres VDD VSS OUT VCM VBN VBP

* ------------------------------------------------------------------------------
* Replica follower pair
* ------------------------------------------------------------------------------
XMN1   VDD  VCM  GP   GP   sg13_hv_nmos w=16u  l=4u   ng=4   $ as ccii MN1
XMP1   VSS  VCM  GN   GN   sg13_hv_pmos w=26u  l=2u   ng=4   $ as ccii MP1
XMNB   GP   VBN  VSS  VSS  sg13_hv_nmos w=8u   l=4u   ng=2   $ as ccii MNB
XMPB   GN   VBP  VDD  VDD  sg13_hv_pmos w=28u  l=4u   ng=4   $ as ccii MPB

* ------------------------------------------------------------------------------
* Output pair and drain diodes
* ------------------------------------------------------------------------------
XMN2   DN   GN   OUT  OUT  sg13_hv_nmos w=32u  l=4u   ng=8   $ as ccii MN2
XMP2   DP   GP   OUT  OUT  sg13_hv_pmos w=52u  l=2u   ng=8   $ as ccii MP2
XMPD   DN   DN   VDD  VDD  sg13_hv_pmos w=24u  l=1u   ng=4   $ as ccii MPD, so MN2 sees the same drain
XMND   DP   DP   VSS  VSS  sg13_hv_nmos w=12u  l=3u   ng=2   $ as ccii MND, so MP2 sees the same drain

.ends transres
