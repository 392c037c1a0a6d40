.. ---------------------------------------------------------------------------
.. design_review.rst    findings of the plan's reviews and their cover
.. ---------------------------------------------------------------------------

=====================
mairect design review
=====================

1 Findings
==========

The plan was reviewed twice before design work, by reading and hand
calculation. The table below keeps each finding with its failing case, its
severity, the fix and the test or run that covers it. Findings 1 to 9 come
from the first review and finding 10 from the second.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With NMOS bodies at VSS the follower and the transresistor differ by
       the body-effect term, so the gain falls to 0.83 to 0.91 at ss_cold.
     - serious
     - Every NMOS with its source off VSS has its own isolated p-well
       (isolbox), and every PMOS with its source off VDD its own n-well, each
       tied to its source. The followers are long, so alpha is 0.992 or more.
     - ccii bench, row ccii_alpha at every corner; row gain_error.
   * - 2
     - A 2 Is replica over-subtracts, because a common-gate splitter gives
       sqrt(i^2 + 4 Is^2), not abs(i) + 2 Is. The error reaches -35 % at
       10 mV.
     - serious
     - No replica is subtracted. The standing current appears only as a
       zero-input output of 4 Is RT, carried in the zero-output budget.
     - rect bench, rows rect_pos_plus, rect_pos_minus, rect_neg_plus and
       rect_neg_minus (within 1.6 %, where abs(i) + 2 Is gives 6 to 8 %);
       rows gain_error and zero_output.
   * - 3
     - Z mirrors matched to 0.5 % of IQ need 200 um2 and put their poles at 8
       to 30 MHz, so the 5 MHz drop reaches 1.8 dB.
     - serious
     - Z mirrors of 24 to 36 um2 per device, with cascoded NMOS copies. The
       Z poles are 36 MHz or more, and the zero-output row is met with them.
     - ccii bench, rows ccii_zp_bandwidth and ccii_zn_bandwidth; rows
       bandwidth_5m and zero_output.
   * - 4
     - The half-cycle balance is 0 % for a constant, inverted or half-scale
       output, so the function rows could not fail.
     - moderate
     - The function rows judge the worse half-cycle mean against
       (2/pi) Vpeak.
     - Planted fault tests/faults/rect_pos_second_input.patch must fail
       function_tt; the measurement tests cover inverted, half-wave and
       doubled outputs.
   * - 5
     - VDDD at 1.08 V with VDD at 3.6 V makes the latch of a level shifter
       1.5 times stronger than at 3.0 V, so it may not flip.
     - moderate
     - The shifter is sized at ss_cold with VDDD at 1.08 V and VDD at 3.6 V.
     - lshift bench, row lshift_delay with VDD at 3.0 and 3.6 V (8.5 ns
       worst).
   * - 6
     - At 125 C the splitter node swings about 0.36 V per crossing, and 60 to
       70 fF lose 0.5 dB at 5 MHz.
     - moderate
     - Splitter devices of 2 um wide, and Is near 0.15 uA. The splitter
       node's capacitance is not measured on its own.
     - Row bandwidth_5m at ss_hot (0.35 dB), which includes its effect.
   * - 7
     - Under mismatch the POS and NEG readings differ by 4 % per mV of
       conveyor offset, so a 2 % screen rejects good parts.
     - moderate
     - The tester takes (POS + NEG)/2 as gain and (POS - NEG)/2 as offset.
       The locked row runs without mismatch.
     - Row selftest_balance. The run under mismatch is a recorded make
       target that is not built yet, listed in signoff/pending.
   * - 8
     - The power budget left out the signal current of 90 uA.
     - moderate
     - Targets of 1.3 mW idle and 1.7 mW at full signal.
     - Row power at 200 mV peak and 5 MHz (1.43 mW).
   * - 9
     - About 270 runs and 70 CPU minutes put CI at 36 to 50 minutes on two
       cores.
     - moderate
     - rect_zero is a 1 us transient and the fault is aimed at function_tt.
     - .ci/run prints its wall time (107 s on eight cores for the whole
       sign-off with its fault).
   * - 10
     - The rows held on the extracted layout (gain_error, bandwidth_5m,
       linearity) are measured on the schematic, so layout wiring on a
       splitter node would go unseen.
     - serious
     - Not built yet. The core is to be one drawn cell with its own analog
       configuration, whose extracted netlist rect_1m, rect_bw and rect_lin
       simulate at every corner. Until then the pending key core_layout says
       that these rows are judged on the schematic.
     - A run of rect_bw at ss_hot with 100 fF more on each splitter node
       gave 0.72 dB at 5 MHz (0.35 dB without) and 7.9 dB at 20 MHz. The case
       holds in kind, so the splitter routes must stay short, though 5 MHz
       stays inside its limit there. Listed as core_layout in signoff/pending.

2 Checks found sound
====================

The first review found these sound: the polarity through the mux, X, ZP and
ZN; the pairing of like paths; the class-AB range (33 uA against 80 uA); the
1 MOhm load term; the input RC pole; the transmission-gate overdrive at
ss_cold; the break cycle and SETTLE against the analog settling; the absence
of feedback amplifiers and self-biased blocks; and the form of the locked
rows.
