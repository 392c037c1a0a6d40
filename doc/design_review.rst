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
corners (findings 10 to 13), and the plan for the drawn core was read
against the kit (findings 14 to 18). The whole circuit as specified was
reviewed once more (findings 19 to 23), then the plan for matching and the
drawn leaves (findings 24 to 29), the structure of the Z outputs
(findings 30 to 34), the matched design with the plan for the macro and
its views (findings 35 to 41), and the plan for the 20 MHz row (findings 42
to 46, and 47, found in the same runs). The table below keeps each finding with its
failing case, its severity, the fix and the test or run that covers it.
Figures in the last column come from the CI run ``.ci/run`` on a clean clone
of commit 3c18b05 for findings 1 to 41 and of commit 104c124 for findings
35 and 42 to 47, except where another run is named.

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
       (isolbox), and every PMOS with its source off VDD its own n-well,
       each tied to its source. The followers are long, so alpha is 0.991 or
       more.
     - ccii bench, row ccii_alpha at every corner; row gain_error.
   * - 2
     - A 2 Is replica over-subtracts, because a common-gate splitter gives
       sqrt(i^2 + 4 Is^2), not abs(i) + 2 Is. The error reaches -35 % at
       10 mV.
     - serious
     - No replica is subtracted. The standing current appears only as a
       zero-input output of 4 Is RT, carried in the zero-output budget.
     - rect bench, rows rect_pos_plus, rect_pos_minus, rect_neg_plus and
       rect_neg_minus (within 0.9 %, where abs(i) + 2 Is gives 6 to 8 %);
       rows gain_error and zero_output.
   * - 3
     - Z mirrors matched to 0.5 % of IQ need 200 um2 and put their poles at
       8 to 30 MHz, so the 5 MHz drop reaches 1.8 dB.
     - serious
     - Z mirrors of 48 um2 (PMOS) and 72 um2 (NMOS) per device at 40 uA of
       IQ, with cascoded NMOS copies. The Z poles are 51.7 MHz or more, and
       the zero-output row is met with them.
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
     - lshift bench, row lshift_delay with VDD at 3.0 and 3.6 V, in
       signoff/lshift.toml on the extracted shifter (12.70 ns worst, at
       ss_hot and 3.0 V).
   * - 6
     - At 125 C the splitter node swings about 0.36 V per crossing, and 60
       to 70 fF lose 0.5 dB at 5 MHz.
     - moderate
     - Splitter devices of 2 um wide, and Is near 0.15 uA. In the drawn
       core each splitter node carries at most 10 fF of wiring.
     - ``make wiring`` in CI (7.7 to 8.7 fF), and row bandwidth_5m on the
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
     - Targets of 1.3 mW idle and 1.7 mW at full signal, raised to 1.9 mW
       for the resize of finding 19.
     - Row power at 200 mV peak and 5 MHz (1.84 mW).
   * - 9
     - About 270 runs and 70 CPU minutes put CI at 36 to 50 minutes on two
       cores.
     - moderate
     - rect_zero is a 1 us transient and the fault is aimed at function_tt.
     - .ci/run prints its wall time (893 s on eight cores, of which 766 s
       for signoff/mairect.toml and 9 to 30 s for each leaf's
       configuration).
   * - 10
     - The mux switches had their wells tied to Y. With TSTP on VSS and TSTN
       on VDD through 1 kOhm in normal mode, the open test switches'
       junctions conducted: gain error -67 % at tt, 770 uA from VDD.
     - serious
     - NMOS switch bodies at VSS and PMOS n-wells at VDD, switches widened
       to NMOS 7 um and PMOS 2 um against the body effect.
     - Rows rail_normal_gain and rail_test_reading at every corner
       (-2.29 % and -0.002 % worst), row tgmux_ron in signoff/tgmux.toml
       (1.47 kOhm worst).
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
     - Row zero_output at every corner on the macro's extraction
       (5.61 mV worst). The gradient term itself is not simulated.
   * - 14
     - Once the benches simulate the extracted core, a circuit fault that
       patches a schematic alone leaves the simulated netlist unchanged or
       unmatched.
     - serious
     - The faults rect_pos_second_input and transres_output_width edit the
       block's schematic and layout/core.py together, and their build
       remakes the GDS and the extraction.
     - Faults check of signoff/mairect.toml (function_tt fails at -74.5 %,
       model_gain at 99.4 to 103.1 %). The layout fault core_zn_column_on_zp
       fails LVS in signoff/core.toml.
   * - 15
     - Drawn schematics lose their wire loads for LVS, so block benches
       would judge bare blocks.
     - moderate
     - The ccii and rectifier benches add the estimated loads in
       benches/block_loads.spice. The model is fitted at the macro's pins
       on its extraction.
     - Rows ccii_alpha, ccii_zp_bandwidth, ccii_zn_bandwidth and the rect
       rows at every corner. Row model_agreement at every corner (0.16 %
       worst).
   * - 16
     - Magic extracts no well junction, so an isolated p-well's tens of fF
       would be missing.
     - moderate
     - layout/extract.py adds one capacitor per well from its area and
       perimeter at the kit's junction coefficients (1771 fF in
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
     - .ci/run output (14 s for the core, 305 s for the whole circuit with
       the model, the sequencer's flow, three faults and the mismatch rows,
       343 s wall).

   * - 19
     - The gain failed its limit under mismatch: 30 samples on the extracted
       core gave a gain error sigma of 3.65 to 3.78 % at every corner, with
       3 of 30 outside ±8 % at tt. The spread was the output offset, with
       the Z mirrors and the transresistors carrying 85 % of its variance.
     - serious
     - The group table of the spread (``make mismatch-budget``) chose the
       changes of findings 30 and 26, and the signal path was resized with
       its current, 2 times the first design's IQ, to the point worked by
       hand in doc/mismatch_budget.rst, section 1.
     - Project row gain_error_mismatch at every corner (-5.69 % worst, at
       ss_cold). The group table on the final sizes gives a gain error sigma
       of 1.41 % on the schematic at tt, against 2.88 % on the first design
       (doc/mismatch_budget.rst). 300 samples at tt: mean -1.61 %, sigma
       1.25 %, 0 of 300 outside ±8 % on the extracted core
       (doc/mismatch.rst).
   * - 20
     - zero_output read 11.66 mV at ff_hot against 12 mV, inside the scatter
       of its own 30-sample estimate.
     - serious
     - The second Z+ copies, the shared replica and the larger output pairs
       bring the output offset sigma under 1.3 mV.
     - Row zero_output at every corner (5.61 mV worst, at ff_hot). 300
       samples at tt: mean 2.13 mV, sigma 0.87 mV, mean + 3 sigma 4.74 mV on
       the extracted core (doc/mismatch.rst).
   * - 21
     - The same 30 seeds gave gain sigma 2.88 % on the schematic and 3.73 %
       on the extracted core; the review's first 300-sample run gave 3.12 %
       and 3.24 %.
     - moderate
     - ``make mismatch`` runs rect_1m and rect_zero under 300 samples at tt
       on both netlists and records them side by side.
     - doc/mismatch.rst: gain error sigma 1.25 % on the extracted core
       against 1.33 % on the schematic, zero-input sigma 0.87 against 0.98
       mV, one population. doc/mismatch_first_design.rst: 3.12 % against
       3.24 % on the first design, 6 and 7 of 300 outside ±8 %.
   * - 22
     - Only the core is drawn, so every whole-circuit row is judged with the
       bias block, the mux and the level shifters on their schematics.
     - moderate
     - The bias block, the mux and the level shifter are drawn as leaves by
       layout/bias.py, layout/tgmux.py and layout/lshift.py, each signed off
       in its own configuration with one row on its extraction, and
       signoff/mairect.toml lists all four leaves with their layouts and
       extractions. layout/mairect.py then assembles them into the macro,
       and signoff/mairect.toml lists the macro alone.
     - signoff/bias.toml (bias_ib_copy, 10.12 to 10.33 uA), tgmux.toml
       (tgmux_ron, 1.47 kOhm worst) and lshift.toml (lshift_delay,
       12.70 ns worst), each with DRC, LVS and pex passing; every
       whole-circuit row on the macro's extraction.
   * - 23
     - The 20 MHz stretch row was given up for the zero-input row, and the
       resize of finding 19 pulls the same way.
     - moderate
     - The trade is recorded with both sides each time the sizes move.
     - Row bandwidth_20m, printed at every run (3.74 dB at ss_hot, against
       3.84 dB before the resize); the datasheet, section 12, gives the
       trade with the 5 MHz drop, the Z poles and the power.
   * - 24
     - A worse half-cycle row under mismatch fails at the plan's own
       targets, because each conveyor's Z error lifts only its own
       half-cycle.
     - serious
     - function_mismatch is a stretch row; the gain carries the gate, and
       the budget keeps gain and asymmetry apart.
     - Row function_mismatch, printed at every corner (-12.16 % at ss_cold,
       missed); the asymmetry column of doc/mismatch_budget.rst.
   * - 25
     - Area alone would bring the Z poles to about 15 MHz at ss_hot.
     - serious
     - The signal path's matching is bought with current at fixed L (IQ
       40 uA, output pairs, masters and copies twice as wide); area is
       spent only on the transresistor output pairs' first stage, the
       rectifier mirrors and the ZP and ZN cascodes.
     - Rows ccii_zp_bandwidth and ccii_zn_bandwidth at every corner (51.7
       MHz worst, at ss_hot), row bandwidth_5m (0.33 dB), ``make wiring``
       (7.7 to 8.7 fF).
   * - 26
     - Larger current sources cannot bring the transresistor pair's offset
       to target, and growing the loop devices slows their conveyor twins.
     - serious
     - Transresistors A and B share one replica follower pair with its two
       current sources, so its offset is common to OUTP and OUTN.
     - The transresistor replica group of doc/mismatch_budget.rst (1.65 mV
       on the first design, 0.43 mV shared); row zero_output.
   * - 27
     - A 30-sample 3 sigma re-rolls with every netlist change, because
       ngspice deals the draws in netlist order.
     - serious
     - XCORE stands first in ip/mairect.spice, and each mismatch row keeps
       1.5 scatters of its statistic inside its limit on the 300-sample
       record.
     - Rows zero_output and gain_error_mismatch; doc/mismatch.rst with 300
       samples (the gain row keeps 2.66 % against 1.5 scatters of 0.81 %,
       the zero row 7.26 mV against 0.57 mV).
   * - 28
     - The level shifter's 0.2 um latch PMOS is narrower than the kit's HV
       PCell draws.
     - serious
     - The latch PMOS are 0.3 um by 4.5 um, the same W/L, and
       layout/pcells.py stops when a MOS cell differs from the size asked
       (the kit's PCell draws a 0.2 um finger as a 0.3 um dogbone).
     - lvs of signoff/lshift.toml; row lshift_delay at VDD 3.0 and 3.6 V
       (12.70 ns worst); tests/test_pcells.py.
   * - 29
     - The level shifter's bench loads each output with half of its real
       load.
     - moderate
     - The bench loads OUT with two NMOS switch gates and OUTB with two
       PMOS switch gates, each with a 10 fF route. Their gate charge over a
       full swing comes to 31 fF and 14 fF (a single ramp at tt, outside
       CI), since the channel forms only above VCM plus a threshold.
     - Row lshift_delay on the extracted shifter in signoff/lshift.toml:
       12.70 ns worst, at ss_hot and
       3.0 V, against 8.46 ns on the schematic with 30 fF.
   * - 30
     - The Z- outputs counted each diode master's error twice, since ZP and
       ZN shared the masters and the ZN line added two mirror stages.
     - serious
     - Each conveyor's ZN is a second Z+ copy of the same kind as ZP; the
       turn-round mirrors, the PMOS cascode line, its bias branch and its
       core port are gone.
     - Rows gain_error_mismatch and zero_output; rows ccii_zp_bandwidth
       and ccii_zn_bandwidth; the ZP and ZN groups of
       doc/mismatch_budget.rst (0.51 and 0.56 mV on the final sizes).
   * - 31
     - The plan's Z term after the change was too low; the gain error sigma
       would stay near 1.63 % on the schematic.
     - serious
     - The Z term budgeted at 1.06 %, the rest bought with current on the
       signal path (IQ 40 uA, 1.84 mW at tt).
     - doc/mismatch_budget.rst on the final sizes (1.41 % at tt on the
       schematic); row gain_error_mismatch at ss_cold (-5.69 %).
   * - 32
     - At zero input a master's error is only halved.
     - moderate
     - The Z line is sized for its zero-input share with the rectified term
       in (doc/mismatch_budget.rst, section 1).
     - Row zero_output at ff_hot (5.61 mV); doc/mismatch.rst.
   * - 33
     - Master errors still split the half-cycles, so the asymmetry and the
       tester's (POS - NEG)/2 barely improve.
     - moderate
     - Stated in the datasheet, section 6; function_mismatch stays a
       stretch row.
     - The asymmetry column of doc/mismatch_budget.rst (sigma 1.27 % on
       the final sizes); the selftest run of doc/mismatch.rst.
   * - 34
     - With ZN2 = -iX, the planted fault with rect_pos's second input on
       ZN2 became a gain error and its text false.
     - moderate
     - The fault puts rect_pos's second input on ZN1, in the schematic and
       the drawing, with its text rewritten and both hunks rebased.
     - Faults check of signoff/mairect.toml: function_tt fails at -74.5 %.

   * - 35
     - The 20 MHz drop is mostly the follower pole, not the Z outputs. A
       linear run of the conveyor pair puts the Y-to-Z -3 dB point at 20 to
       27 MHz over the corners, while X-to-Z is about 52 MHz.
     - moderate
     - The drop split into its parts and the levers sized by hand in
       doc/bandwidth_budget.rst, then three attempts. The output pair has
       half its gate area and the conveyor followers carry 1.5 IB, which
       puts the Y-to-Z pole at 37.0 to 51.2 MHz.
     - benches/front_ac.sp at every corner, row front_f3db (at least 33
       MHz, 37.0 MHz at ss_hot). The stretch row bandwidth_20m reads 0.95
       to 1.50 dB on the macro (2.34 to 3.74 dB before), met at ss_cold.
   * - 36
     - The datasheet gave no output common-mode level, although X and both
       outputs sit above VCM by the follower pair's offset.
     - moderate
     - The pins bench (benches/pins.sp) prints (VOUTP + VOUTN)/2 - VCM at
       every corner on the macro's extraction, and the datasheet's pin
       table gives it.
     - pins.common_zero_mv: 52.8 mV at tt, 69.1 mV at ss_cold, 29.3 mV at
       ss_hot and 21.4 mV at ff_hot.
   * - 37
     - The datasheet gave no input overload point.
     - moderate
     - The pins bench steps the 1 MHz carrier from 200 mV to 1 V and
       interpolates the peak at which the gain error reaches ±8 %. The
       project row overload_peak holds it at 200 mV or more.
     - Row overload_peak at every corner: 333 mV at ss_cold, the lowest,
       and 627 mV at tt.
   * - 38
     - The macro's extraction would stop for want of well labels, which sit
       inside the leaves.
     - serious
     - layout/extract.py reads the labels of the whole hierarchy, each
       child's prefixed with its instance's flat name, and the shallowest
       level names a well.
     - ``make pex`` on the macro (402 devices, 1946 fF in 40 well
       junctions); tests test_well_label_in_the_child,
       test_shallowest_label_names_the_well and
       test_two_labels_at_the_shallowest_level_fail in
       tests/test_extract.py.
   * - 39
     - Magic would write the macro's LEF without a PIN, because it reads
       x/25 labels as text.
     - serious
     - The fifteen ports are pin shapes at the macro's edge with their
       labels on the metal's pin datatype, and every other label stays on
       25. Magic writes the LEF with ``lef write -pinonly``, since a plain
       ``lef write`` put each port's whole net under its PIN.
     - The lef and lvs checks of signoff/macro.toml pass (15 pins, 15 ports).
   * - 40
     - A flat extraction in Magic's positional order would re-deal the
       core's mismatch draws whenever another leaf moves.
     - serious
     - layout/extract.py writes the devices leaf by leaf in the instance
       order of ip/mairect.spice, core first, each leaf in the order of its
       own extraction.
     - The core's 308 devices come first, in the order of
       build/pex/core.spice, and gain_error_mismatch reads -5.69 % at
       ss_cold, as on the four extracted leaves;
       test_devices_in_instance_order in tests/test_extract.py.
   * - 41
     - The Verilog-A row would never check the view that ships, since the
       bench runs the view with the parameters that it has just fitted.
     - serious
     - At tt the model bench also runs the view with its compiled defaults,
       and the row va_agreement takes the worse of the two.
     - Row va_agreement at every corner (0.16 % worst, at ss_cold);
       model.va_default_error_pct -0.058 % at tt.
   * - 42
     - The 1 dB budget of the plan's first section on the 20 MHz row was
       wrong. One pole at 51.7 MHz costs 0.61 dB at 20 MHz, not 0.3, and
       the crossing about 0.45 dB at ss_hot, so with no follower pole the
       row would still read 1.0 to 1.1 dB at the hot corners.
     - serious
     - The drop split into the follower poles, the Z pole and the rest at
       every corner, by hand and by the front_ac, ccii and rect_bw benches
       (doc/bandwidth_budget.rst, section 1). At most three attempts, and
       the limit recorded.
     - doc/bandwidth_budget.rst; bandwidth_20m 1.06, 0.95, 1.50 and
       1.49 dB at tt, ss_cold, ss_hot and ff_hot, of which the Z pole at
       56.9 MHz takes 0.51 dB at ss_hot.
   * - 43
     - The plan's follower-node capacitance was half the kit's. MN2 and
       MP2 load their followers with 0.38 and 0.33 pF of gate, and the
       nodes carry 0.51 and 0.45 pF in all.
     - serious
     - The follower pole worked from the operating point's gm and Cgg,
       f = gm / 2π(a Cgg + C_F), fitted at tt and checked at every corner.
     - doc/bandwidth_budget.rst, section 1.2: the formula against front_ac
       within 1 % on the two points it was fitted on, and within 7 % on
       attempt 3.
   * - 44
     - Faster followers alone would break the power row. k of about 3 for a
       57 MHz follower at ss_hot would need 0.24 to 0.27 mW more.
     - serious
     - The followers at 1.5 IB on 1.5 times the replica's fingers, the bias
       block's IB lines at half their current, and the output pair at half
       its area for the rest.
     - Row power: 1.88 mW at tt on the macro, within the analog part's
       1.9 mW.
   * - 45
     - A plain flipped voltage follower cannot bias with Y at VCM.
     - serious
     - Not built. The analysis rejects a follower with a loop of its own
       for this design (doc/bandwidth_budget.rst, section 2), so no
       stability or start-up row applies.
     - ccii_alpha 0.989 or more at every corner, on the plain followers.
   * - 46
     - A shorter output pair raises the drain-voltage error before its
       offset.
     - serious
     - Nominal gain and linearity at ss_cold measured for the half-area
       pair before it was taken: -2.02 to -2.19 % and 0.327 to 0.337 %
       (schematic). W trimmed by 4 % to hold IQ at 40 uA at the shorter L.
     - gain_error -2.18 % and linearity 0.32 % at ss_cold on the macro;
       gain_error_mismatch -6.16 % at ss_cold; 300 samples at tt on the
       macro give a gain error sigma of 1.69 % and mean - 3 sigma of
       -6.61 % (doc/mismatch.rst).
   * - 47
     - Each Z output carried a current at zero input as large as 2 Is,
       0.16 to 0.62 uA with the Z outputs at their splitter nodes' own
       voltage, because the PMOS copies worked 0.2 to 1.4 V from their
       master's drain voltage.
     - serious
     - A PMOS cascode on each Z copy, its gate on a VPC line from the bias
       block (a diode replica of MPD under one of the cascode at 1/16 of
       the density), in the schematic and the drawing. The cascode leaves
       saturation near the top of the splitter node's swing, where the copy
       keeps its margin.
     - Row ccii_z_idle: 0.17 to 0.22 of 2 Is (1.17 to 1.88 before); row
       zcopy_headroom: 202 mV at ss_cold; zero_output 4.93 mV at ff_hot
       (5.61 mV before).

2 Checks found sound
====================

The first review found these sound: the polarity through the mux, X, ZP and
ZN; the pairing of like paths; the class-AB range (33 uA against 80 uA); the
1 MOhm load term; the input RC pole; the transmission-gate overdrive at
ss_cold; the break cycle and SETTLE against the analog settling; the absence
of feedback amplifiers and self-biased blocks; and the form of the locked
rows.
