.. ---------------------------------------------------------------------------
.. design_review.rst    findings of the plan's reviews and their cover
.. ---------------------------------------------------------------------------

=====================
mairect design review
=====================

1 Findings
==========

The plan was reviewed before design work by reading and hand calculation
(findings 1 to 9). The first whole circuit was then read and run at the four
corners (findings 10 to 13), and the plan for the drawn core was read against
the kit (findings 14 to 18). The table below keeps each finding with its
failing case, its severity, the fix and the test or run that covers it.
Figures in the last column come from the CI run ``.ci/run`` on a clean
clone of commit ee3d97d, except where another run is named.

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
     - Splitter devices of 2 um wide, and Is near 0.15 uA. In the drawn
       core each splitter node carries at most 10 fF of wiring.
     - ``make wiring`` in CI (8.0 to 8.5 fF), and row bandwidth_5m on the
       extracted core (0.33 dB worst), which includes the node's effect.
   * - 7
     - Under mismatch the POS and NEG readings differ by 4 % per mV of
       conveyor offset, so a 2 % screen rejects good parts.
     - moderate
     - The tester takes (POS + NEG)/2 as gain and (POS - NEG)/2 as offset.
       The locked row runs without mismatch.
     - Row selftest_balance, and the run under mismatch recorded by
       ``make mismatch`` in doc/mismatch.rst.
   * - 8
     - The power budget left out the signal current of 90 uA.
     - moderate
     - Targets of 1.3 mW idle and 1.7 mW at full signal.
     - Row power at 200 mV peak and 5 MHz (1.42 mW).
   * - 9
     - About 270 runs and 70 CPU minutes put CI at 36 to 50 minutes on two
       cores.
     - moderate
     - rect_zero is a 1 us transient and the fault is aimed at function_tt.
     - .ci/run prints its wall time (177 s on eight cores).
   * - 10
     - The mux switches had their wells tied to Y. With TSTP on VSS and TSTN
       on VDD through 1 kOhm in normal mode, the open test switches'
       junctions conducted: gain error -67 % at tt, 770 uA from VDD.
     - serious
     - NMOS switch bodies at VSS and PMOS n-wells at VDD, switches widened to
       NMOS 7 um and PMOS 2 um against the body effect.
     - Rows rail_normal_gain and rail_test_reading at every corner
       (-1.91 % and -0.002 % worst), row tgmux_ron (1.47 kOhm worst).
   * - 11
     - The spread under mismatch was recorded nowhere, so the gain spread of
       an untrimmed part was hidden.
     - moderate
     - ``make mismatch`` runs rect_1m and selftest with 30 samples at tt and
       records gain error, worse half-cycle error, balance, the tester's
       (POS + NEG)/2 and (POS - NEG)/2 and the zero step.
     - doc/mismatch.rst, written by ``make mismatch`` on the extracted core,
       with its misses listed there.
   * - 12
     - signoff's LVS reader knows no isolbox device, so a core whose
       schematic held isolboxes could not pass LVS.
     - serious
     - Isolated p-wells are drawn as nBuLay under an NWell ring with its
       ties and without the isolbox recognition layer, and the core's
       schematics hold no isolbox. Only the follower and output pairs keep
       isolated wells.
     - LVS and pex items of signoff/core.toml and signoff/mairect.toml.
   * - 13
     - The zero-input row had a thin margin (10.2 mV at ff_hot against
       12 mV), and a layout that broke the common centroid of the Z mirrors
       would add a gradient that no simulation shows.
     - moderate
     - The Z mirrors of each conveyor and the rectifier mirrors are split in
       two mirrored halves about the splitters, and the four output pairs
       and follower pairs form a cross of their isolated wells.
     - Row zero_output at every corner on the extracted core
       (11.66 mV worst). The gradient term itself is not simulated.
   * - 14
     - Once the benches simulate the extracted core, a circuit fault that
       patches a schematic alone leaves the simulated netlist unchanged or
       unmatched.
     - serious
     - The faults rect_pos_second_input and transres_output_width edit the
       block's schematic and layout/core.py together, and their build
       remakes the GDS and the extraction.
     - Faults check of signoff/mairect.toml (function_tt fails at -74.8 %,
       model_gain at 38.7 to 41.0 %). The layout fault core_zn_column_on_zp
       fails LVS in signoff/core.toml.
   * - 15
     - Drawn schematics lose their wire loads for LVS, so block benches
       would judge bare blocks.
     - moderate
     - The ccii and rectifier benches add the estimated loads in
       benches/block_loads.spice. The model is fitted at the core's ports
       on the extracted core, with the bias block.
     - Rows ccii_alpha, ccii_zp_bandwidth, ccii_zn_bandwidth and the rect
       rows at every corner. Row model_agreement at every corner (-0.17 %
       worst).
   * - 16
     - Magic extracts no well junction, so an isolated p-well's tens of fF
       would be missing.
     - moderate
     - layout/extract.py adds one capacitor per well from its area and
       perimeter at the kit's junction coefficients (1655 fF in
       30 junctions). Splitters and cascodes sit in the substrate
       with their bodies at the rails.
     - Row bandwidth_5m on the extracted core (0.33 dB worst).
   * - 17
     - An extraction from area and perimeter alone would miss overlap and
       sidewall coupling and could fall under half of Magic's figure.
     - moderate
     - layout/extract.py starts from Magic's capacitance-only netlist and
       adds only the well junctions.
     - Pex item of signoff/core.toml.
   * - 18
     - DRC, LVS, extraction and each fault's rebuild add single-threaded
       steps to CI.
     - moderate
     - .ci/run prints the time of each configuration. rect_zero still runs
       the whole circuit.
     - .ci/run output (14 s for the core, 196 s for the whole circuit with
       the model, the sequencer's flow and three faults, 232 s wall).

2 Checks found sound
====================

The first review found these sound: the polarity through the mux, X, ZP and
ZN; the pairing of like paths; the class-AB range (33 uA against 80 uA); the
1 MOhm load term; the input RC pole; the transmission-gate overdrive at
ss_cold; the break cycle and SETTLE against the analog settling; the absence
of feedback amplifiers and self-biased blocks; and the form of the locked
rows.
