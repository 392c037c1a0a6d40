lshift level shifter delay
* ------------------------------------------------------------------------------
* lshift.sp    level shifter delay, both edges and outputs
* ------------------------------------------------------------------------------

.include ip/lshift.spice

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
VVDD   vdd   0  {vdd}
VVDDD  vddd  0  {vddd}

VSTIM  stim  0  PULSE(0 {vddd} 20n 1n 1n 99n 200n)
RSTIM  stim  a  1k
XBUF   in    a     vddd  0  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Block and loads
* ------------------------------------------------------------------------------
* Each output drives the gates of two mux switches, with their drains and
* sources at VCM, and a 10 fF route. Gate charge over a full swing, from a
* ramp at tt and 3.3 V, puts OUT at 31 fF and OUTB at 14 fF, route included.
* The full oxide of the two NMOS gates would be 39 fF (8.4 um2 at 4.7 fF/um2),
* but their channel forms only above VCM plus a threshold.
XDUT   vddd  vdd   0     in    out   outb  lshift

VVCM   vcm   0     {vdd/2}

XLN1   vcm   out   vcm   0     sg13_hv_nmos  w=7u  l=0.6u  ng=2
XLN2   vcm   out   vcm   0     sg13_hv_nmos  w=7u  l=0.6u  ng=2
XLP1   vcm   outb  vcm   vdd   sg13_hv_pmos  w=2u  l=0.4u  ng=2
XLP2   vcm   outb  vcm   vdd   sg13_hv_pmos  w=2u  l=0.4u  ng=2

XCOUT  out   0     cparasitic  c=10f
XCOUTB outb  0     cparasitic  c=10f

.tran 20p 220n

* ------------------------------------------------------------------------------
* Delays
* ------------------------------------------------------------------------------
* Each output crossing is searched only between its own input edge and the
* next one, so an output that never switches leaves its measure failed and
* no delay is printed. Crossings are preset to -1 because a failed measure
* keeps its old value. Measure results go to /dev/null to keep the log to one
* figure, while a failed measure still reports itself.
.control
save in out outb vdd vddd
run

let half_vdd  = v(vdd)[0]/2
let half_vddd = v(vddd)[0]/2

let in_rise   = -1
let in_fall   = -1
let out_rise  = -1
let out_fall  = -1
let outb_fall = -1
let outb_rise = -1

meas tran in_rise   when v(in)=$&half_vddd   rise=1  from=10n   to=110n  > /dev/null
meas tran in_fall   when v(in)=$&half_vddd   fall=1  from=110n  to=210n  > /dev/null
meas tran out_rise  when v(out)=$&half_vdd   rise=1  from=20n   to=120n  > /dev/null
meas tran out_fall  when v(out)=$&half_vdd   fall=1  from=120n  to=220n  > /dev/null
meas tran outb_fall when v(outb)=$&half_vdd  fall=1  from=20n   to=120n  > /dev/null
meas tran outb_rise when v(outb)=$&half_vdd  rise=1  from=120n  to=220n  > /dev/null

let found = in_rise gt 0 and in_fall gt 0 and out_rise gt 0 and out_fall gt 0 and outb_fall gt 0 and outb_rise gt 0
if found
  let delays    = vector(4)
  let delays[0] = out_rise - in_rise
  let delays[1] = outb_fall - in_rise
  let delays[2] = out_fall - in_fall
  let delays[3] = outb_rise - in_fall
  let delay_ns  = vecmax(delays)*1e9
  echo "delay_ns = $&delay_ns"
end
.endc

.end
