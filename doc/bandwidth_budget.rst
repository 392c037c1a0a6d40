.. ---------------------------------------------------------------------------
.. bandwidth_budget.rst    the drop at 20 MHz, its parts and levers
.. ---------------------------------------------------------------------------

===========================
mairect bandwidth at 20 MHz
===========================

The rectified mean at 20 MHz falls below its 100 kHz value for three
reasons. The two followers of each conveyor drive the gates of its output
pair through their own 1/gm, which puts a pole on each follower output. The
Z mirrors copy iX through their diode masters, which puts a pole on each
master's gate line. Each splitter node must swing by a few thermal voltages
at every zero crossing, and the charge that this takes is lost from the
rectified current. The stretch row bandwidth_20m holds the sum to 1 dB.

The analysis below was worked by hand from the kit's gate capacitance and
the gm/ID tables of doc/gmid_tt.md and checked by single runs. Unless a run
is named, each figure comes from ``signoff sim signoff/mairect.toml BENCH
--corner CORNER --schematic`` on the netlist of the point in question, with
the block benches' estimated loads. The benches are front_ac (the conveyor
pair alone, Y-to-Z, each Z output into a copy of its splitter node's
zero-input voltage), ccii (X-to-Z with X driven), rect_bw (the whole
circuit) and headroom (the core at 200 mV peak).

1 The drop at the first matched point
=====================================

1.1 Parts at every corner
-------------------------

The table below splits the drop of the point that held the gain under
mismatch, before this work (commit d614482, schematic). The follower poles
are Y to the output-pair gate that each follower drives, the Z pole is
X-to-ZP, and the front-end pole is Y-to-Z with all of them together. The
rest is the rect_bw drop less the front_ac drop, that is, the crossing and
the rectifiers' own mirrors.

=========================  ======  =======  ======  ======
Figure                     tt      ss_cold  ss_hot  ff_hot
=========================  ======  =======  ======  ======
NMOS follower pole (MHz)   27.5    30.0     23.1    23.2
PMOS follower pole (MHz)   25.0    28.6     20.8    20.7
Z pole (MHz)               63.6    69.8     51.7    53.7
front-end pole (MHz)       24.4    27.3     20.2    20.3
front-end drop (dB)        2.22    1.84     2.97    2.95
rect_bw drop (dB)          2.34    1.91     3.14    3.17
rest (dB)                  0.12    0.07     0.17    0.22
=========================  ======  =======  ======  ======

On the macro's extraction the same point read 2.81, 2.34, 3.74 and
3.71 dB (CI run of commit 3c18b05), so the extraction added 0.4 to 0.6 dB,
mostly as well and wiring capacitance on the follower outputs.

1.2 Follower pole
-----------------

Each follower's output is loaded by the gate of the output device that it
drives. The kit's gate capacitance at these lengths is about 3.0 fF/um²
for the NMOS and 3.3 fF/um² for the PMOS (the operating point's Cgg with
its overlaps), so MN2 at 44.8 um by 2.8 um gives 0.376 pF and MP2 at
72.8 um by 1.4 um gives 0.334 pF. A follower at 10 uA and gm/ID 7.7 has a
gm of about 78 uS. The pole is

    f_F = gm_F / (2 pi (a Cgg + C_F))

where a Cgg is the output device's gate with its Miller-doubled
gate-drain overlap and C_F the follower's own junctions and its current
source. Fitting a and C_F on the first matched point and the half-area output pair
of attempt 2 (section 3), both at tt, gives a = 1.19 and C_F = 53 fF for
the NMOS follower, a = 1.14 and C_F = 77 fF for the PMOS one. The follower
nodes then carry 0.45 and 0.51 pF, of which the output device's gate with
its Miller term is 85 to 88 %. With the operating point's gm and Cgg at
each corner the formula gives every run of both points within 1 %, since
it was fitted on them at tt and gm/ID and the gate capacitance move little
with the corner. For attempt 3, which it was not fitted on, it gives the
NMOS follower within 1 % and the PMOS follower 7 % high at every corner,
because the PMOS follower's own capacitance grew with its width.

Two ways raise the pole: a larger gm at the same node, or a smaller gate.
The follower's gm rises with its current at a fixed density, which costs
4 IB for each unit of k in the two conveyors. A smaller gate at the same
W/L keeps the translinear loop and the quiescent current, but the output
pair's offset grows as one over the root of its area.

1.3 Z pole
----------

X-to-Z passes two paths, MN2 through the NMOS master MND and its copies,
and MP2 through the PMOS master MPD and its copies. The NMOS path is the
slower: MND and its two copies at 24 um by 3 um put about 0.65 pF on DP
against a gm of 239 uS at tt, about 58 MHz. The PMOS path, MPD and its two
copies at 48 um by 1 um, has 313 uS on about 0.48 pF, about 100 MHz. The
output is the mean of both paths, and the ccii bench gives 63.6 MHz at tt
and 51.7 MHz at ss_hot. A pole at 51.7 MHz alone costs
10 log(1 + (20/51.7)²) = 0.61 dB at 20 MHz. At a fixed gm/ID and fixed
matching the Z pole rises only with the mirror current, because the
capacitance follows the area and the area follows the matching.

1.4 Crossing
------------

At a zero crossing each splitter node moves between the two halves of its
splitter, a few n UT at Is, and the charge on the node is taken from the
rectified current. The node holds the drains of a PMOS copy at 48 um and
an NMOS cascode at 24 um, the two splitter sources and its wiring (7.7 to
8.7 fF in the core's extraction of commit d614482). The model's fitted
crossing loss Q was 33 mV·ns at tt and 69 mV·ns at ss_hot (CI run of
commit 3c18b05), which costs 2 f Q, about 0.2 and 0.4 dB at 20 MHz of a
63.7 mV mean. Q is a fitted lump and also carries what the model's two
equal poles miss.

1.5 Z outputs at zero input
---------------------------

Each PMOS Z copy worked at the splitter node's voltage, 1.5 to 1.8 V,
while its master's drain sits one VSG (0.73 to 0.97 V) below VDD, so the
copy worked 0.2 to 1.4 V further from its master's drain voltage. The NMOS
copies were cascoded, the PMOS ones not. front_ac gives each Z output's
current at zero input against 2 Is:

=======================  =====  =======  ======  ======
Figure                   tt     ss_cold  ss_hot  ff_hot
=======================  =====  =======  ======  ======
Z current (uA)           0.383  0.162    0.331   0.625
2 Is (uA)                0.327  0.272    0.275   0.332
ratio                    1.17   0.60     1.21    1.88
=======================  =====  =======  ======  ======

Both conveyors carry it with the same sign, so it lifts both inputs of each
rectifier. It adds to the zero-input output (rect_zero, 2.47 mV at ff_hot
without mismatch) and fades from it as the carrier grows.

2 Levers
========

The table gives each lever with what it gains and what it costs, by hand
where the formulas above or the group table of the matched design give it,
and as measured in the attempts of section 3, on the point that each lever
was added to.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Lever
     - Gains
     - Costs
   * - PMOS cascode on each Z copy at its master's drain voltage, from a
       VPC line of the bias block (a diode replica of MPD under one of the
       cascode, both at 1/16 of the mirror's width and current)
     - Z current at zero input from 0.60 to 1.88 times 2 Is down to 0.18 to
       0.26 times. Zero-input output at ff_hot 2.47 to 1.28 mV. Half the
       copy's drain on the splitter node, and 0.15 to 0.26 dB off the
       20 MHz drop at tt and the hot corners. Nominal gain error at ss_cold
       -2.28 to -2.02 %.
     - A bias line of 2.5 uA (5 uA in attempt 1, before the bias block's
       lines were halved). The copy's least margin at ss_cold falls
       from 241 to 201 mV. The cascode leaves saturation near the top of
       the splitter node's swing (section 3.2). 0.02 dB more at ss_cold.
   * - Output pair at half its gate area, same W/L, alike in the
       conveyors and the transresistors (MN2 30.4 um by 2 um, MP2 49.6 um
       by 1 um)
     - Follower poles 1.8 times higher, Z pole 13 % higher (less drain
       and Miller capacitance on the masters' lines). 20 MHz drop down by
       1.1 dB at tt and 1.4 dB at ss_hot.
     - By the group table of the matched design (doc/mismatch_budget.rst,
       30 samples at tt), the transresistor output pairs' 0.87 % and the
       conveyor output pairs' 0.14 % each grow by the root of two, and the
       root sum of 1.33 % to about 1.60 %, 1.20 times. Measured: gain error
       sigma at ss_cold 1.29 to 1.59 % (30 samples), nominal
       gain error at ss_cold -2.02 to -2.19 %, linearity at ss_cold 0.327
       to 0.337 %, zero-input mean + 3 sigma at ff_hot 5.45 to 6.37 mV.
       At the same W/L the shorter L raised IQ by 4 %, so W was trimmed by
       4 % to hold IQ at 40 uA.
   * - Conveyor followers at 1.5 IB on 1.5 times the replica's fingers,
       the replica at IB; the IB lines of the bias block at half their
       current
     - Follower poles 1.4 to 1.5 times higher. 20 MHz drop down by 0.36 dB
       at tt and 0.48 dB at ss_hot.
     - 20 uA more in the followers, 12.5 uA less in the bias block, so
       27 uW at tt. The followers' wells grow by half. By the group table
       the conveyor followers' 0.22 % falls by the root of 1.5 and the
       replica's 0.43 % stays, so the gain sigma stays (1.59 to 1.61 %
       measured). Headroom unchanged.
   * - A follower with a loop of its own (flipped voltage follower)
     - Output resistance lower by its loop gain.
     - Not tried. A plain form has no headroom with Y at VCM (mairect design
       review, finding 45),
       a level-shifted or folded form needs a stability row for the
       conveyor's loop and the replica's loop and a start-up check, and it
       draws current that the power row no longer has.
   * - Less capacitance on the splitter node
     - The crossing charge falls with the node.
     - Taken with the cascode, whose drain is half the copy's. The core's
       extraction now gives 5.8 to 6.2 fF of wiring on the splitter nodes,
       against 7.7 to 8.7 fF.
   * - Is raised toward 0.25 uA
     - The crossing swing narrows.
     - Not tried. 4 Is RT at zero input grows with it, and small carriers
       are rounded more.
   * - IQ below 40 uA
     - Current for the followers.
     - Not tried. The Z pole falls with gm at a fixed area, and the
       class-AB range narrows.

3 Attempts
==========

3.1 Figures side by side
------------------------

Each attempt adds one lever to the one before. Attempt 1 is the cascode
alone, attempt 2 adds the half-area output pair, attempt 3 adds the faster
followers with the leaner bias lines. The gain sigma is over the 30
fixed-seed samples of the gain_error_mismatch row at ss_cold, on the
schematic. Each netlist deals the draws anew, so the sigma of one set
scatters by about 13 % between attempts.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Figure (schematic)
     - First point
     - Attempt 1
     - Attempt 2
     - Attempt 3
   * - 20 MHz drop, tt (dB)
     - 2.34
     - 2.19
     - 1.07
     - 0.71
   * - 20 MHz drop, ss_cold (dB)
     - 1.91
     - 1.93
     - 0.99
     - 0.68
   * - 20 MHz drop, ss_hot (dB)
     - 3.14
     - 2.88
     - 1.48
     - 1.00
   * - 20 MHz drop, ff_hot (dB)
     - 3.17
     - 2.92
     - 1.50
     - 1.03
   * - 5 MHz drop, worst (dB)
     - 0.270
     - 0.243
     - 0.109
     - 0.072
   * - front-end pole, worst (MHz)
     - 20.2
     - 20.2
     - 30.2
     - 37.0
   * - Z pole, ss_hot (MHz)
     - 51.7
     - 52.4
     - 58.1
     - 56.9
   * - gain error sigma, ss_cold, 30 samples (%)
     - 1.41
     - 1.29
     - 1.59
     - 1.61
   * - gain error mean - 3 sigma, ss_cold (%)
     - -6.77
     - -5.54
     - -6.44
     - -6.47
   * - nominal gain error, ss_cold (%)
     - -2.28
     - -2.02
     - -2.19
     - -2.18
   * - linearity, ss_cold (%)
     - 0.294
     - 0.327
     - 0.337
     - 0.338
   * - zero-input output, ff_hot, nominal (mV)
     - 2.47
     - 1.28
     - 1.30
     - 1.29
   * - zero-input output, ff_hot, mean + 3 sigma (mV)
     - 5.93
     - 5.45
     - 6.37
     - 6.38
   * - Z current at zero input over 2 Is, worst
     - 1.88
     - 0.26
     - 0.25
     - 0.22
   * - Z copy margin over Vdsat, ss_cold, 200 mV peak (mV)
     - 241
     - 201
     - 202
     - 202
   * - power at tt, 200 mV peak, 5 MHz (mW)
     - 1.846
     - 1.862
     - 1.854
     - 1.881

Attempt 3 keeps every row and is the point chosen. Its gain statistic at
ss_cold keeps 1.53 % of the 8 % limit, about 0.95 sigma against the 0.65
sigma that 1.5 scatters need. On the fresh 300-sample record at tt of its
macro (doc/mismatch.rst, runs of commit 104c124) the gain error sigma is
1.69 % against 1.25 % before the bandwidth work, more than the 1.20 times
that the group table gave, and mean - 3 sigma is -6.61 %, which keeps
1.39 % of the limit against the 1.09 % that 1.5 scatters need.

3.2 Headroom
------------

The headroom bench runs the core at 200 mV peak and 1 MHz and takes, at
every step of one period, each PMOS Z copy's and each cascode's
source-drain voltage less the kit's Vdsat. At ss_cold and 3.0 V the
splitter node swings from 1.37 to 2.52 V, higher than the 2.0 V that the
plan assumed, because the splitter PMOS carries the whole sinking current
at its peak in strong inversion. The copies keep 202 mV, and the row
zcopy_headroom holds them to 100 mV at every corner. The cascodes keep
49 mV at zero input at ss_cold (front_ac) and leave saturation for the
top of the sinking half-cycle at every corner but ff_hot, where they keep
372 mV. At that point the copy carries the smaller half of the class-AB
current and stays saturated, so the cascode only drops out of the copy's
drain-voltage match, as the copy was without it. At ff_hot and 3.6 V the
copies keep 370 mV.

3.3 Power
---------

The analog part must stay within 1.9 mW at tt, so that the logic and a
margin fit under the 2 mW row. Attempt 3 spends 20 uA more in the
conveyors' followers and 2.5 uA in the VPC line, and saves 12.5 uA by
running the bias block's IB lines at 5 uA (the IB copies keep their
density, and bias_ib_copy reads 10.12 to 10.34 uA on the drawn block).
It reads 1.881 mW on the schematic.

4 Point chosen and the limit
============================

Attempt 3 is drawn and extracted. Its front-end pole is 37.0 MHz at
ss_hot, 37.5 MHz at ff_hot, 45.6 MHz at tt and 51.2 MHz at ss_cold. The
project row front_f3db holds it to 33 MHz at every corner, 11 % under the
worst corner. That margin covers the spread between the bench's estimated
loads and the extraction at the follower nodes, and a front-end pole at
33 MHz still leaves the 5 MHz drop under 0.1 dB of the front end.

By the parts above the drop at 20 MHz should reach, on the schematic, 0.7
dB at tt and ss_cold and 1.0 dB at the hot corners. The extraction adds the
follower wells, the wiring of the follower and splitter nodes and the
routes, which cost the first point 0.4 to 0.6 dB, so the macro was expected
to stay above 1 dB at the hot corners and to come near it at tt and
ss_cold.

The macro of this point reads 1.06, 0.95, 1.50 and 1.49 dB at tt,
ss_cold, ss_hot and ff_hot (CI run of commit 104c124), down from 2.81,
2.34, 3.74 and 3.71 dB. The row is met at ss_cold only. The extraction
added 0.27 to 0.50 dB to the schematic's figures, less than the 0.4 to 0.6
dB of the first point. The model, fitted in the same run at the macro's
pins, puts its lumped pole at 56.2 MHz at tt and 47.1 MHz at ss_hot
(34.1 and 30.0 MHz before) and its crossing loss Q at 4.0 and 10.7 mV·ns
(33.4 and 68.9 mV·ns before). Q fell mostly with the cascode. With attempt 1
alone the rest of section 1.1 fell from 0.12 to -0.03 dB at tt and from
0.17 to -0.09 dB at ss_hot (schematic), as the cascode's drain replaced the
copy's on the splitter node and the Z outputs lost their zero-input
current.

The remaining drop at the hot corners is the Z pole (0.5 dB at 56.9 MHz)
and the follower poles on the extraction. Each lever left would cost
another row: the followers are at the power limit, a smaller output pair
again would raise the gain sigma at ss_cold past the 1.5-scatter margin
(from 1.6 % to about 2.0 % by the group table), and the Z pole
rises only with current. The row therefore stays a printed stretch miss
after three attempts, with the best figure at each corner given above and
in the datasheet.
