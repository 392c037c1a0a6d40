.. ---------------------------------------------------------------------------
.. failures.rst    design failures met, with cause and fix
.. ---------------------------------------------------------------------------

========================
mairect design failures
========================

Each note gives the failure, the run that showed it, its cause and its fix.
Runs named "sim" are ``signoff sim signoff/mairect.toml BENCH --corner C``
and runs named "run" are the whole ``signoff run``. Notes 1 to 9 were met on
the schematic, before the core was drawn.

1 Follower gain below 0.98
==========================

The first conveyor had alpha of 0.975 at ss_hot (ccii sim, every corner).
The PMOS follower at 0.5 um and the NMOS follower at 1 um lost gain to their
own output conductance as Y moved. Both followers and the output pair were
made longer (PMOS 2 um, NMOS 4 um, at the same current density), which gives
0.992 or more.

2 rect_neg mirror 10 % high
===========================

rect_neg delivered 5.52 uA for 5 uA in (rect sim, tt). Its NMOS mirror sat at
0.73 V on the diode and 1.65 V at OUT, and the sg13_hv NMOS lose about 10 %
over that step to drain-induced barrier lowering at low current, where a
longer device still lost 2.6 %. The output was cascoded from a bias line
VNC, which holds MNO at the diode's drain voltage at 15 uA.

3 Zero-input output of 9.3 mV without mismatch
==============================================

The first whole circuit gave 9.3 mV at zero input (rect_zero sim, tt,
without mismatch). The Z mirror copies at 1 um saw 0.7 V more drain than
their diodes and ran 4 % of IQ high, and that offset enters both inputs of a
rectifier with the same sign, which moves its output one for one. The NMOS
Z mirrors were lengthened to 3 um, the Z turn-round copies and the NMOS Z
outputs were cascoded, and Is was lowered from 0.28 to 0.15 uA. The figure
is now 2.5 mV at tt.

4 Zero-input output of 16.2 mV under mismatch
=============================================

With 30 mismatch samples the row read 14.5 mV at tt and 16.2 mV at ff_hot
(run, zero_output). Switching the mismatch off by groups of devices at
ff_hot showed a spread of 1.8 mV sigma from the Z mirrors, 1.2 mV from the
transresistors and under 0.15 mV from the conveyors' translinear loops, whose
offset is rectified and so enters only squared. The loop devices, which the
transresistors copy, were made four times larger, the current sources that
feed the followers were moved to 4 um at gm/ID 5.8, and the Z mirrors grew
to 24 to 36 um2. The row now reads 10.2 mV at ff_hot.

5 Gain error of -4.6 % after the cascodes
=========================================

Cascoding the ZN turn-round moved the gain error from -1.9 % to -4.6 %
at ss_hot (run, gain_error). At 100 mV peak one conveyor's ZN lost 4 % and
rect_neg 1.2 %, because VNC matched the mirror diodes at 5 uA while the
signal sat near 15 uA. The VNC diodes were narrowed to the current density
of 15 uA, and the NMOS Z outputs were cascoded so that the splitter node's
swing no longer moves them. The row now reads -1.2 to -2.1 %.

6 Output transistor out of saturation at ss_cold
================================================

At ss_cold, 3.0 V and 200 mV peak, the X-port NMOS carried 39 uA with 0.21 V
across it against a Vdsat of 0.26 V (operating point of the whole circuit at
the peak input). The PMOS drain diode above it dropped too much voltage at
1.5 um. The P mirror devices were made 24 um by 1 um, which leaves 105 mV
over Vdsat there and brought the linearity at ss_cold from 0.47 % to 0.15 %.

7 Stretch row lost to the matching
==================================

The larger matched devices of note 4 lowered the Z poles and added
capacitance on X, so the 20 MHz drop grew from 0.89 dB to 4.0 dB at ss_hot
(run, bandwidth_20m). The row is a stretch row and gates nothing. It is kept
as a printed miss, because the zero-output row is binding.

8 Biased window means in ngspice
================================

The first rect_1m deck took its half-cycle means with ngspice's own average,
which gave 0.3 % more than an exact integral of the same waveform, because
the run's time points do not fall on the window edges. Every bench now
writes its waveform, and tools/rectmeas.py integrates it exactly between the
window edges.

9 Test pins at the rails broke normal mode
==========================================

With TSTP on VSS and TSTN on VDD through 1 kOhm, the gain error in normal
mode was -66.9 % at tt and -72.6 % at ss_hot (rail_normal sim), and with INP
on VSS and INN on VDD the +50 mV test reading was 534.6 mV instead of
49.4 mV (rail_test sim, tt). Every mux switch had its wells tied to its Y
terminal, so the junctions of the open switches conducted whenever their
pin sat at a rail. The NMOS bodies were moved to VSS and the PMOS n-wells to
VDD, the isolboxes were removed, and the switches were widened to NMOS 7 um
and PMOS 2 um against the body effect. Ron is now 1.47 kOhm at ss_hot
(tgmux sim). With the pins at the rails the gain error equals that of
rect_1m to 0.001 % at tt and ss_hot, and the test reading moves by less
than 0.002 % at every corner (rail_normal and rail_test sim).

10 Splitter nodes over their wiring bound
=========================================

The first drawn core carried 10.6 to 14.6 fF of wiring on each splitter node
against 10 fF (``make gds pex wiring``). The node tracks were the outermost
tracks of each row, so their stubs rose over ten other tracks, and the ZN
outputs sat two devices away from the splitters, so the ZN tracks ran 14 to
17 um. Narrowing the node tracks to 0.20 um with 0.60 um spacing gained
little (10.7 to 12.7 fF) and left Metal2 notches beside the via pads that
the kit's deck flags as M2.b. The node tracks were made the first tracks above
the devices, the splitters were raised to meet them, the alias tracks of the
splitter sources were dropped and the Z cascodes were placed beside the
splitters in both halves of each mirror. The nodes now carry 8.0 to 8.5 fF.

11 Isolated wells unknown to the LVS reader
===========================================

A trial cell holding one isolated NMOS with the kit's isolbox in its
schematic failed signoff's LVS, whose schematic reader knows no isolbox
device. The same cell drawn as nBuLay under an NWell ring with its ties,
without the isolbox recognition layer and with no isolbox in the schematic,
passed Magic's LVS and extraction with the body on the p-well's own net.
The core is drawn that way, and the well junctions that Magic leaves out are
added by layout/extract.py.

12 Standing current lost at ss_cold
===================================

With the splitter bodies moved to the rails, rect_pos_standing read
0.081 uA at ss_cold against at least 0.2 uA (run, rect bench). Both replica
diodes of the splitter stack in the bias block now carry their body effect,
so at 3.0 V and -40 C the stack rose to VSN = 2.97 V and left the current
source MPS 32 mV. The long foot diode (0.3 um by 10 um) was replaced by a
wide one in deep weak inversion (10 um by 1 um), which lowers the stack by
about 0.3 V and leaves MPS 0.16 V there. The standing current is now 0.28 uA
at ss_cold (rect sim).

13 One Z pole could not fit the crossover
=========================================

The first crossover model held one pole and a fixed loss at each zero
crossing. At tt the core read 61.14 mV at 5 MHz and 44.63 mV at 20 MHz
(model sim, tt), and no single pole with a loss of either sign gave both
means, because the drop at 20 MHz is steeper than one pole allows. The Z
mirrors and the rectifiers' own mirrors stack two poles of similar frequency
in every path, so the model now lumps them into two equal poles, which fits
both means with a pole near 33 MHz and a loss of 29 mV ns per crossing.

14 Noise analysis found nothing saved
=====================================

The transfer deck saved only the two outputs for its DC sweep, and the
noise analysis that followed in the same run stopped with "no data saved for
Noise analysis" (model sim, tt). The deck now saves every vector, which the
DC sweep of 201 points can afford, and keeps the sparse solver because KLU
gives wrong results in .noise.

15 A narrower transresistor device broke the drawn wiring
=========================================================

The first model fault gave the transresistors' output NMOS 16 um in eight
fingers. layout/core.py drew the narrower fingers, but the rows of the stage
no longer met their tracks, and the extraction lost a source or drain on
OUTP and OUTN against the schematic (model sim of the patched copy, tt). The
fault now copies the follower's line whole, 16 um in four fingers of the
usual width, and draws four fingers for the transresistors, so that the
extraction matches and the model's gain moves by 40 %.

16 Twice the output pair slowed the followers
=============================================

The first resize for matching doubled the current of the output pairs and
the Z mirrors, each with twice the fingers at the same L (sim, schematic).
The 5 MHz drop at ss_hot rose from 0.25 to 0.70 dB and the 20 MHz drop from
3.0 to 6.1 dB, against a target of 0.6 dB at 5 MHz. The followers still run
at IB and drive the output pairs' gates, whose area had doubled. A higher
standing current, a smaller Z cascode and the first rectifier mirrors each
moved the drop by under 0.01 dB, which ruled out the crossing charge. The
output pair now keeps its first gate area at twice the W/L, which gives
0.27 dB.

17 rect_neg 2.2 % high at 5 uA
==============================

With its mirror at twice the width and the same L, rect_neg delivered
2.17 % too much at 5 uA (rect sim, tt and ff_hot) against the 2 % of its
row. At 5 uA the wider mirror sits at a lower current density than the VNC
line assumes, so its cascode held the output drain further above the
diode's and barrier lowering added current. Lowering VNC for the rectifier
pulled the conveyors' Z cascodes too low (gain error -3.1 % at tt), and a
cascode of half the mirror's width passed at 1.92 % but cost 0.2 % of gain.
The mirror now has twice the width and twice the L at the first current
density of its diode, which reads 0.76 to 0.82 %.

18 A cheaper point with a slower output pair
============================================

A point at 1.5 times the current, with the output pairs and Z mirrors at
the same L and the rectifier mirrors at four times their area, gave the same
gain error sigma at ss_cold (1.37 % against 1.40 %, 30 samples, schematic)
at 1.43 mW instead of 1.85 mW. Its 5 MHz drop at ss_hot was 0.45 dB on the
schematic, too close to the 0.6 dB target once the extraction adds its
wiring, so the point at twice the current was kept.

19 Splitter nodes over their bound with the doubled Z mirrors
=============================================================

The first core redrawn with the Z mirrors and output pairs at twice their
fingers carried 10.3 to 12.6 fF of wiring on the splitter nodes against
10 fF (``make gds pex wiring``). Magic counts the Metal1 of every drain
stripe as wiring. The stripe of a 6 um finger couples about 0.76 fF to its
source stripes, its gate fingers and its well, so the doubled copies and
cascodes put some 4.7 fF on each node before any wire. The halves of the
eight-finger copies also stretched the outer node track of the P row to
about 25 um. Moving the node tracks 1.2 um away from their neighbours and
2.0 um from each other gained only 0.5 fF.

20 Node tracks face to face
===========================

With every other net of the mirror bands moved to the gate side of its row,
only the node tracks lay between the two rows, but the nodes rose to 10.3 to
12.7 fF (``make gds pex wiring``). The outer node tracks of the two rows ran
0.24 um apart, which put 3.9 fF between ZP1 and ZN1, and the 8 um fingers of
rect_pos's mirror set the height of the P row, so the 6 um Z copies sat 2 um
short of their tracks. Every band device was raised to the track side, ZN
was made the inner track of both rows with one column between them, and ZP
became one track that both rows share. With 1.2 um between the node tracks
the nodes carry 7.7 to 8.7 fF.

21 Vias merged on the shared ZP track
=====================================

The first core with the shared ZP track failed the kit's DRC on V1.a and
M1.b (``signoff run signoff/core.toml --only drc``). The ZP splitters of the
two rows landed their vias 10 nm apart, and the two vias merged into one
too wide. A raised splitter's drain stub, which now runs to the gate side,
passed its own gate stub 0.44 um away, where the 0.29 um Metal1 pad of a via
left 0.165 um of space. A stub that lands within 0.41 um of a via on its
track now steps over to that via in Metal1, and the Metal1 pad of a via was
narrowed to the 0.26 um of a stub.

22 Metal3 column under the area rule
====================================

Once the follower NMOS and the PMOS current source of each quadrant shared
one row, the Y tracks of that row and of the output PMOS row were drawn as
one, and each conveyor's Y column, which joins only those two rows, shrank
to 0.4 um of Metal3, under the 0.144 um2 of M3.d (``signoff run
signoff/core.toml --only drc``). A column is now at least 0.6 um long.

23 Mismatch rows at the typical corner alone
============================================

The first CI run of the project rows gain_error_mismatch and
function_mismatch (commit e6626dd) judged them at tt alone. signoff runs a
row with samples at the typical corner unless the row lists its corners,
and the two rows listed none, although the rows are meant for every
corner, as zero_output is. Both rows now list the four corners.

24 A PCell failure that KLayout reported as success
===================================================

layout/pcells.py raised SystemExit on every failure, and KLayout's batch
mode ends such a script with exit status 0 and prints nothing (a trial
script that raised SystemExit("boom") under ``klayout -b -r``). A device
that the kit's PCell could not make therefore left no cell file, or a stale
one, behind a build that had passed. pcells.py now prints its message and
leaves with status 1, and the same check stops it when a MOS cell is drawn
at another size than the schematic asks, as the kit's HV PCells do without
a word for a finger under 0.30 um (tests/test_pcells.py).

25 Bias PMOS row too far from its n-well ties
=============================================

The first drawn bias block failed the kit's DRC on LU.a, the 20 um from any
P+ area in an n-well to an n-well tie (``signoff run signoff/bias.toml
--only drc,lvs,pex``). The 44 um row of the IB masters and copies had its
ties at its two ends only, which left the middle fingers about 22 um from a
tie. A tie now sits at the centre of the row, between the two halves of
MPN, so the row stays common-centroid at the cost of one diffusion break.

26 Mux inputs of unequal wiring
===============================

The first extraction of the drawn mux gave INP 2.822 fF and INN 2.807 fF of
wiring (``make build/pex/tgmux.spice``). Its two halves swap TSTP and TSTN
between their tracks, and each input track stopped at its own join column,
so the tracks beside INP and INN were of different lengths. Every shared
input track now runs on to the westernmost join column, and INP and INN,
like Y1 and Y2, agree within 0.001 fF.

27 Crossing loss skipped by the time step
=========================================

The first Verilog-A view wrote each zero crossing's loss as an instant
pulse of the rate of change of the rectifier's sign, about 0.4 ns wide at
5 MHz (the view in ngspice against model/mairect.py at 1, 5 and 20 MHz).
The pulse was narrower than the 1 ns time step, so ngspice stepped over most
of it, and the view read 0.25 % high at 5 MHz and 0.5 % low at 20 MHz. The
loss is now taken from a state node that follows the sign over 1 ns, so the
step control resolves each crossing, and the view agrees with the Python
model within 0.015 % at all three frequencies.

28 Noise spectrum read from the wrong plot
==========================================

Once the model's transfer deck ran three DC sweeps at the macro's pins
before its noise analysis, ``setplot noise1`` failed (model bench at tt),
because ngspice numbers its plots across every analysis and the spectrum
had become noise3. The deck now reaches the spectrum with ``setplot
previous`` after the noise analysis.

29 Y1 and Y2 routes of unequal load
===================================

The first macro ran Y1 and Y2 from the mux across the core on Metal4, and
its extraction gave the two routes 7.26 and 7.96 fF (``make
build/pex/mairect.spice``). The core is point-symmetric, so a route that
arrives from the west crosses ccii 1 and a Y1 wire on its way to Y1, but
transresistor B and a VCM wire on its way to Y2, and Y2 took about 0.5 fF
more from VCM and 0.25 fF more from OUTN. Both runs over the core are now on
Metal5 and end at the same x, which gives 6.64 and 7.17 fF. The remaining
0.53 fF comes from the core's own drawing under the two ends.

30 Macro abstract with whole nets as pins
=========================================

Magic's plain ``lef write`` on the macro put every shape of each port's net
under its PIN, down to the gate poly and Metal1 inside the leaves (``make
lef``). The abstract then showed inner wiring of the leaves as pin
geometry. The LEF is now written with ``lef write -pinonly``, which keeps
each PIN to its pin shape on its own metal and puts every other shape under
OBS.

31 Flat netlist without device places
=====================================

The macro's devices must be written leaf by leaf in the instance order of
ip/mairect.spice, but Magic's flat netlist gives no place for a device, so
no device could be assigned to its leaf from the netlist alone (``make
build/pex/mairect.spice``). layout/extract.py now matches each netlist device
to its device in Magic's .ext file by model, size, nets and diffusion areas,
which gives its place, and then to the same device in the leaf's own
extraction, whose order it keeps.

32 Splitter node above the PMOS cascode
=======================================

The plan put the splitter node at about 2.0 V at ss_cold and 3.0 V with
200 mV peak, but the headroom bench gave 2.52 V (benches/headroom.sp,
schematic). At the peak of the sinking half-cycle the splitter PMOS
carries the whole current in strong inversion. A PMOS cascode on each Z
copy therefore leaves saturation there at every corner but ff_hot. The
copy then carries the smaller half of the class-AB current and keeps
201 mV over its Vdsat, so the cascode is kept for the zero crossing, where
it holds 49 mV at ss_cold, and the row zcopy_headroom holds the copies to
100 mV.

33 Quiescent current of the shorter output pair
===============================================

Halving the output pair's gate area at the same W/L raised IQ from 40.7
to 42.3 uA at tt (front_ac, schematic), because VT moves with L in this
kit and the translinear loop compares the output pair with the longer
followers. The power bench rose by 69 uW. W was trimmed by 4 % at the new
L (MN2 30.4 um by 2 um, MP2 49.6 um by 1 um), which gives 40.3 uA at tt.

34 Faster followers over the power target
=========================================

The conveyor followers at 1.45 IB with the first bias block read 1.995
mW at tt with the half-area output pair before its W trim (power bench,
schematic), over the 1.9 mW of the analog part. The followers now carry
1.5 IB on whole fingers, and the bias block's two IB lines run at 5 uA at
their old density, which gives 1.881 mW.

35 Core cross with unequal followers
====================================

layout/core.py demanded the same sizes of the conveyor followers and the
replica in every quadrant and stopped on the new followers (``make gds``).
The check now holds every group to one device kind, finger width and L,
with the fingers in given shares (3:3:2 for the followers). The larger
followers would also have made the core about 190 um wide, so MNB moved to
the PMOS row beside MP1.

36 Ring contacts over shorter fingers
=====================================

With MN2 at 2 um the isolation ring's contacts along its top and bottom
fell where the drain and source stubs cross the ring, and the kit's LU.d
rule failed in the core's DRC. The contacts are now
placed on each side between the stubs that cross that side.

37 Budget groups without the cascodes
=====================================

tools/budget.py stopped on the new devices MPZPC and MPZNC, which no
device group claimed (test_project_netlists_fall_in_one_group_each). They
now belong to the ZP and ZN copy groups.
