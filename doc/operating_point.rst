.. ---------------------------------------------------------------------------
.. operating_point.rst    matching point of mairect, worked by hand
.. ---------------------------------------------------------------------------

The matching point below was worked out by hand from the first design's
group table before any device was resized, and then checked by single
simulations on the schematic. Each figure says which it is.

1.1 Targets
-----------

The point must meet these targets together. The gain error statistic is the
mean less three sigma of 30 samples, and it must keep 1.5 times its own
scatter (about 0.43 sigma) inside the limit, so sigma may be at most
(8 % + mean) / 3.65.

============================================  ===========================
Quantity                                      Target
============================================  ===========================
Gain error sigma, every corner                under (8 % + mean) / 3.65
Zero-input output, mean + 3 sigma             8 mV
Z mirror share of the output offset sigma     0.7 mV
Transresistor pair share                      0.6 mV
Every other share                             0.4 mV
Z poles at ss_hot                             30 MHz
Drop at 5 MHz                                 0.6 dB
Power at 200 mV peak, 5 MHz, tt               1.9 mW
Headroom, ss_cold, 3.0 V, 200 mV peak         100 mV over Vdsat
============================================  ===========================

1.2 Gain error sigma
--------------------

The first design's gain error sigma was 2.88 % on the schematic at tt, with
2.12 % from the Z mirrors and turn-rounds, 1.70 % from the transresistors,
1.18 % from the rectifiers and under 0.25 % from each other group. Each step
below scales one term, and the others stay.

1. The second Z+ copy takes each diode master out of the rectified mean and
   drops the turn-round chain, so a conveyor's Z variance falls from 8 to 2
   units of one mirror's variance. The Z term halves to 1.06 %.
2. One replica shared by both transresistors leaves only the two output
   pairs, about 0.56 mV of the 1.15 mV pair offset, so the transresistor
   term falls to about 0.88 %.
3. Z masters and copies carry twice the current with twice the fingers at
   the same L. A copy's current error sigma grows as the square root of the
   current while the transresistance falls as the current, so the Z term
   falls by the square root of two, to 0.75 %.
4. The rectifier output mirrors get four times the first area. If their
   mirrors carry the whole rectifier term, it halves to 0.59 %.

The root sum of squares is 1.32 %. Thirty samples read about a tenth low
against 300 on the first design, so about 1.46 % is the estimate to hold.
At ss_cold the nominal gain error of this point is -2.28 % and the 30-sample
mean about -2.5 %, which allows a sigma of 1.51 %. The margin is small, so
the point takes every step above.

1.3 Output pair and follower pole
---------------------------------

The output pair sets IQ through the translinear loop, so twice the current
needs twice its W/L against the followers. At the same L that doubles the
gate area that the followers, still at IB, must drive. A trial at the same
L raised the 5 MHz drop at ss_hot from 0.25 to 0.70 dB (schematic, rect_bw),
against a target of 0.6 dB before extraction adds its wiring. The output
pair therefore keeps its first gate area at twice the W/L (MN2 44.8 um by
2.8 um, MP2 72.8 um by 1.4 um), which gives 0.27 dB. Its own matching stays
where it was, so the transresistor term keeps 0.88 %.

1.4 Zero-input output
---------------------

The standing term 4 Is RT halves with RT, to about 1.1 mV. At zero input a
master's error is comparable with 2 Is and only halves, so the Z share
falls from 1.32 mV to about 0.8 mV with the second Z+ copy and to about
0.57 mV with twice the current. The transresistor pair keeps about 0.56 mV
and the rest about 0.33 mV, for a sigma near 0.87 mV and mean + 3 sigma
near 5 mV. Thirty samples at ff_hot gave 5.93 mV on the schematic.

1.5 Poles, headroom and power
-----------------------------

Every mirror keeps its current density, so its gm/C and its pole stay. The
ccii bench gave Z poles of 54 MHz at ss_hot (schematic). The rectifier
mirrors have twice the L, which lowers their pole, but a trial with the
first rectifier mirrors moved the 5 MHz drop by under 0.01 dB, since the
rectifier node sees 2 Is at every crossing and never turns off. Headroom at
ss_cold is that of the first design in every mirror, because no VGS moved,
and the linearity bench at ss_cold reads 0.29 % (schematic).

The idle current is about 25 uA in the bias block, 2 x (2 IB + 3 IQ) in the
conveyors and 2 IB + 2 IQ in the transresistors, 405 uA or 1.34 mW at
3.3 V. The signal adds about 3.4 times the mean of abs(iX) at 200 mV peak.
The power bench gave 1.85 mW at tt (schematic), under the 1.9 mW target.

1.6 Check against the record
----------------------------

The second design's record below gives a root sum of squares of 1.33 %
over the groups and 1.41 % with every device mismatched, against the
1.32 % worked above. The transresistor output pairs are now the largest
term (0.87 %), followed by the two Z copies (0.51 and 0.56 %), the shared
replica (0.43 %, since its offset moves the quiescent current of both
output pairs and so the transresistance) and the rectifier mirrors
(0.40 %). The zero-input sigma is 1.01 mV against 1.85 mV before.
