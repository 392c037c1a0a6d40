bias block IB copies into follower-source loads
* ------------------------------------------------------------------------------
* bias.sp    IB sink and source copies at their follower drains
* ------------------------------------------------------------------------------
.include ip/bias.spice

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
VDD    vdd     0       {vdd}
VREF   vref    0       {vdd/2}
RVCM   vref    vcm     1k
IBIAS  0       ibias   10u

*      VDD VSS IBIAS VBN VBP VSN VSP VNC VPC
XDUT   vdd 0   ibias vbn vbp vsn vsp vnc vpc bias

* ------------------------------------------------------------------------------
* Follower stages of the conveyor
* ------------------------------------------------------------------------------
* Each IB copy works at the drain voltage that it sees in ccii: the sink at
* the NMOS follower's source, the source at the PMOS follower's source. The
* ammeters sit in the follower drains, so they carry the copy current alone.
VSINK  vdd     dsink   0
XMN1   dsink   vcm     gp      gp      sg13_hv_nmos w=16u l=4u ng=4
XMNB   gp      vbn     0       0       sg13_hv_nmos w=8u  l=4u ng=2

VSRC   dsrc    0       0
XMP1   dsrc    vcm     gn      gn      sg13_hv_pmos w=26u l=2u ng=4
XMPB   gn      vbp     vdd     vdd     sg13_hv_pmos w=28u l=4u ng=4

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* A failed op leaves the ammeter currents out of its plot, and ngspice then
* skips the let that reads them without a word. The count of found vectors is
* therefore checked, so that a failed op prints no figure at all.

.control
let found = 0
op
let found = length(i(vsink)) + length(i(vsrc))
if found = 2
  let ib_sink_ua = i(vsink) * 1e6
  let ib_source_ua = i(vsrc) * 1e6
  if abs(ib_sink_ua - 10) >= abs(ib_source_ua - 10)
    let ib_worst_ua = ib_sink_ua
  else
    let ib_worst_ua = ib_source_ua
  end
  echo "ib_sink_ua = $&ib_sink_ua"
  echo "ib_source_ua = $&ib_source_ua"
  echo "ib_worst_ua = $&ib_worst_ua"
else
  echo "bias: the operating point failed"
end
.endc

.end
