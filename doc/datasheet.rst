.. ---------------------------------------------------------------------------
.. datasheet.rst    mairect datasheet
.. ---------------------------------------------------------------------------

=================
mairect datasheet
=================

Fully differential precision full-wave rectifier on IHP SG13G2, for the
receive channel of an inductive position sensor.

Unless a figure names another run, every figure in this datasheet comes from
the signoff run of commit 104c124, made by the CI script ``.ci/run`` on a
clean clone of that commit (``signoff run`` on signoff/mairect.toml,
signoff/macro.toml, signoff/core.toml, signoff/bias.toml, signoff/tgmux.toml
and signoff/lshift.toml, each SIGNOFF PASS). Its figures are kept in
doc/records/rows.csv and doc/records/figures.csv, written by ``make
records`` from that run, and the plots are drawn from them by ``make
figures``. The commits after that run change only the documents, the
records, the plots, comments of ip/ccii.spice, an unused line of
benches/headroom.sp, the wording of the mismatch record's generator and
the list of benches that ``make`` runs. ``.ci/run`` on a clean clone of the
final commit gave the same row values.

1 Description
=============

mairect turns a differential carrier of 10 to 200 mV peak, up to 5 MHz, into
a differential output equal to the carrier's rectified mean. The gain is one
by design and there is no diode threshold. It is built from sg13_hv MOS,
runs from 3.0 to 3.6 V and -40 to 125 C, and takes its 10 uA bias current,
its mid-supply reference VCM and its 10 MHz clock from the system.

Two class-AB second-generation current conveyors of Bruun's translinear form
take the input on their Y ports with their X ports joined, so the input
becomes the current iX = (VY1 - VY2) / (Rx1 + Rx2) with no resistor. Each
conveyor copies iX to two Z+ outputs of the same kind, ZP and ZN. The
positive rectifier takes the two ZP copies and the negative rectifier the
two ZN copies; each splits its two inputs with a complementary common-gate
pair at a standing current Is and delivers sqrt(iX² + 4 Is²). Since ZP and
ZN share their conveyor's diode masters, a master's error reaches OUTP and
OUTN alike and cancels in the differential output. Two 2-MOSFET
transresistors, built as the conveyors' own output pairs with their gates
held by one shared replica follower pair at VCM, turn the rectified currents
back into voltage; the replica's offset is common to OUTP and OUTN and
cancels too. The transresistance equals the conveyors' X-port resistance by
a ratio of like devices, so the gain tracks process and temperature. Every
follower and output device whose source is off its rail sits in its own
isolated well tied to its source, which removes the body effect from that
ratio.

The block diagram below shows the signal path. The self-test logic and the
level shifters run from VDDD and everything else from VDD.

::

    INP INN TSTP TSTN VCM ──► tgmux ──► Y1, Y2

    Y1 ──► ccii 1 ── X ──┬── X ── ccii 2 ◄── Y2
           ZP1  ZN1      │        ZP2  ZN2      (ZP1 = ZN1 = +iX, ZP2 = ZN2 = -iX)

    ZP1, ZP2 ──► rect_pos ── +sqrt(iX²+4Is²) ──► transres A ──► OUTP
    ZN1, ZN2 ──► rect_neg ── -sqrt(iX²+4Is²) ──► transres B ──► OUTN
                                     (A and B share one replica follower pair)

    CLK RST_N TEST_EN ──► selftest_seq ──► lshift x4 ──► tgmux selects
    IBIAS ──► bias ──► bias nets of every block

2 Pins
======

The analog block mairect has the pins below. The sequencer selftest_seq is a
separate logic block whose selects enter mairect through kit buffers at
VDDD.

.. list-table::
   :header-rows: 1
   :widths: 26 10 30 34

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V, 0 V
     - analog supply and ground
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - logic supply, input side of the level shifters
   * - IBIAS
     - input
     - 10 uA
     - bias current
   * - VCM
     - input
     - VDD/2
     - common-mode reference, gate loads only
   * - INP, INN
     - input
     - VCM ± 100 mV in use, VSS to VDD in test
     - carrier, 10 to 200 mV peak differential, up to 5 MHz
   * - TSTP, TSTN
     - input
     - VCM ± 25 mV in test, VSS to VDD otherwise
     - DC stimulus from the tester
   * - SEL_NORM, SEL_POS, SEL_NEG, SEL_ZERO
     - input
     - VDDD logic
     - one-hot mux selects from selftest_seq
   * - OUTP, OUTN
     - output
     - VCM ± 100 mV
     - rectified differential output, for 2 pF to VSS and 1 MOhm to VCM

selftest_seq has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 26 10 64

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - 10 MHz clock
   * - RST_N
     - input
     - asynchronous reset, active low
   * - TEST_EN
     - input
     - test-mode enable from a pin, synchronized by two flip-flops
   * - SEL_NORM, SEL_POS, SEL_NEG, SEL_ZERO
     - output
     - mux selects, one-hot or all low
   * - STEP[1:0]
     - output
     - 0 normal, 1 positive, 2 negative, 3 zero
   * - READY
     - output
     - the reading of the present step may be taken
   * - DONE
     - output
     - the zero step has been read

2.1 Pin characteristics
-----------------------

The pin table gives the output common-mode level, output resistance, input
capacitance, overload peak and supply currents of mairect in normal mode at
each of the four corners of section 4. Its figures are printed by the pins
bench (benches/pins.sp, post-processed by tools/rectmeas.py) on the netlist
that signoff/mairect.toml simulates, in the same sign-off run as the rows,
and ``python3 tools/datasheet.py pin-table doc/records`` prints the table
from that run's records with the run's name as its title. The table below is
that output for the run named at the top of this datasheet, on the macro's
flat extraction.

.. list-table:: Pin figures, signoff run of commit 104c124
   :header-rows: 1
   :widths: 44 8 12 12 12 12

   * - Figure
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - output common-mode level against VCM, no carrier
     - mV
     - 46.5
     - 64.9
     - 21.7
     - 12.9
   * - output common-mode level against VCM, 100 mV peak at 1 MHz
     - mV
     - 46.6
     - 65.0
     - 21.7
     - 13.0
   * - output resistance at OUTP, 1 kHz, no carrier
     - Ohm
     - 1594
     - 1435
     - 2044
     - 1900
   * - output resistance at OUTN, 1 kHz, no carrier
     - Ohm
     - 1595
     - 1435
     - 2044
     - 1900
   * - input capacitance at INP, 1 MHz, SEL_NORM on
     - fF
     - 93.1
     - 92.9
     - 92.7
     - 93.5
   * - input capacitance at INN, 1 MHz, SEL_NORM on
     - fF
     - 94.1
     - 93.9
     - 93.7
     - 94.5
   * - input peak at which the gain error at 1 MHz reaches ±8 %
     - mV
     - 601
     - 322
     - 451
     - 514
   * - IDD, no carrier
     - uA
     - 422.8
     - 420.7
     - 407.5
     - 421.7
   * - IDD, 200 mV peak at 5 MHz
     - uA
     - 566.6
     - 581.3
     - 514.3
     - 538.3
   * - IDDD, no carrier
     - pA
     - 0.114
     - 0.00443
     - 30.9
     - 215
   * - IDDD, 200 mV peak at 5 MHz
     - pA
     - 0.114
     - 0.00444
     - 30.9
     - 215

INN shows 1.0 fF more than INP at every corner. Y2 carries 0.67 fF more
wiring than Y1 (section 11), while INN carries 0.13 fF less wiring than INP,
and the rest of the difference has not been traced. The input capacitance
rose from about 77 fF to 93 fF when the conveyors' followers, whose gates Y
drives, grew to 1.5 times their fingers for the bandwidth at 20 MHz
(section 12.1).
The overload peak is lowest at ss_cold and 3.0 V, where the follower pairs
have the least headroom.

The bench ties SEL_NORM high with the kit's tie cells, fed from a supply of
their own so that IDDD is the macro's current alone, and loads the outputs
as the pin list above states. The measurements are made as follows.

- The output common-mode level is (VOUTP + VOUTN)/2 - VCM, averaged over
  0.25 us with no carrier and over whole periods of a 100 mV peak carrier at
  1 MHz. It is positive because the follower pair's offset, which the shared
  replica repeats, lifts X and both outputs above VCM.
- The output resistance is read at 1 kHz with no carrier from a 1 A AC
  current pushed into one output at a time, with the fixture's 1 MOhm to VCM
  removed from the result.
- The input capacitance is the imaginary part of one input's admittance at
  1 MHz over 2π f, with the 1 kOhm source removed from the result.
- The overload peak is the input peak at which the rectified-mean gain
  error at 1 MHz first reaches -8 % or +8 %. The peak is stepped from 200 mV
  to 1 V in nine steps of 100 mV and interpolated linearly between the two
  runs around that crossing. "above 1000" means that no step reached it. The
  project row overload_peak holds it at 200 mV or more at every corner,
  which is the top of the specification's carrier range.
- The supply currents are means over 0.25 us with no carrier and over whole
  periods of a 200 mV peak carrier at 5 MHz. The selects are static, so
  IDDD is only the leakage of the level shifters' input side.

3 Operation
===========

3.1 Normal operation
--------------------

After reset the sequencer selects SEL_NORM, and the mux connects INP to Y1
and INN to Y2. OUTP rises and OUTN falls by half the rectified input each,
so that VOUTP - VOUTN follows the full-wave rectified input. At zero input
the output stands at 4 Is RT, which is 0.62 to 1.22 mV over the corners
(model parameter G Vs in section 9, fitted at the macro's pins). The
output's mean over whole carrier periods is the rectified mean that the rows
judge.

3.2 Test operation
------------------

When TEST_EN rises the sequencer steps the mux through three DC stimuli, and
a tester reads the output at each. Every step is entered through one break
cycle with all selects low, waits SETTLE clocks and then asserts READY for
HOLD clocks. After the zero step DONE is asserted and the zero state is
held. When TEST_EN falls at any time, the sequencer returns through a break
cycle to SEL_NORM. The steps are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 22 36

   * - Step
     - Y1
     - Y2
     - Differential input
     - Reading
   * - positive (SEL_POS)
     - TSTP
     - TSTN
     - +50 mV
     - POS
   * - negative (SEL_NEG)
     - TSTN
     - TSTP
     - -50 mV
     - NEG
   * - zero (SEL_ZERO)
     - VCM
     - VCM
     - shorted
     - zero-input output

The timing of a step at the 10 MHz clock is given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Interval
     - Clocks
     - Time at 10 MHz
   * - break before each select
     - 1
     - 0.1 us
   * - SETTLE, select to READY
     - 32
     - 3.2 us
   * - HOLD, READY asserted
     - 16
     - 1.6 us

The tester takes (POS + NEG)/2 as the gain reading and (POS - NEG)/2 as the
input offset. An input offset vos gives POS = 50 mV + vos and NEG = 50 mV -
vos, so it moves POS against NEG by about 4 % for each mV while leaving
their mean alone. Without mismatch the self-test readings at every corner
are 49.00 to 49.37 mV for both POS and NEG (selftest bench, the macro's
extraction with the sequencer in co-simulation), and the zero step
reads 0.84 to 1.29 mV.

4 Electrical characteristics
============================

The table below gives every row of the specification with its limit, its
worst value over the four corners and where it occurs. The corners are tt
(3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 125 C) and ff_hot (3.6
V, 125 C), with the kit's worst-case or best-case resistors and capacitors
at the slow and fast corners. The source column says which netlist carries
the figure. "Macro" means the flat extraction of the drawn macro mairect
(Magic's capacitance-only netlist of the four leaves and the routes between
them, plus the well junctions of every leaf). The benches tie the selects
with the kit's tie cells, and the selftest bench drives them through the
kit's buffers, which are simulated from the kit's netlists with no layout,
so signoff prints these rows as met on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 12 18 14 26

   * - Row
     - Limit
     - Worst value
     - Where
     - Source
   * - function_tt, worse half-cycle error, 1 MHz, 100 mV peak
     - ±10 %
     - -1.53 %
     - tt
     - macro
   * - function, the same at every corner
     - ±10 %
     - -2.19 %
     - ss_cold
     - macro
   * - gain_error, rectified mean, 1 MHz, 100 mV peak
     - ±8 %
     - -2.18 %
     - ss_cold
     - macro
   * - bandwidth_5m, drop at 5 MHz against 100 kHz
     - 1 dB
     - 0.11 dB
     - ss_hot
     - macro
   * - linearity, 10 to 200 mV peak, share of the 200 mV mean
     - 1 %
     - 0.32 %
     - ss_cold
     - macro
   * - zero_output, mean and 3 sigma of 30 mismatch samples
     - ±12 mV
     - 4.93 mV
     - ff_hot
     - macro
   * - selftest_balance, +50 against -50 mV, no mismatch
     - ±2 %
     - 0.00 %
     - every corner
     - macro
   * - power, 200 mV peak, 5 MHz, clock running
     - 2 mW
     - 1.88 mW
     - tt
     - macro
   * - model_agreement, model against whole circuit, 1 MHz, 100 mV peak
     - ±2 %
     - 0.18 %
     - ss_cold
     - model and macro
   * - bandwidth_20m (stretch), drop at 20 MHz
     - 1 dB
     - 1.50 dB, missed
     - ss_hot
     - macro
   * - logic_bench, failed checks of the sequencer testbench
     - 0
     - 0
     - Icarus
     - RTL
   * - logic_reset, unknown output bits after reset
     - 0
     - 0
     - Icarus
     - RTL
   * - logic_setup, worst setup slack, slow and fast, 5 % derate
     - at least 0 ns
     - 78.96 ns
     - routed layout
     - ORFS flow
   * - logic_hold, worst hold slack, slow and fast, 5 % derate
     - at least 0 ns
     - 0.12 ns
     - routed layout
     - ORFS flow
   * - logic_route, violations left by the router
     - 0
     - 0
     - routed layout
     - ORFS flow

The design adds the rows below, from the budgets of its plan. The ccii and
rect benches simulate the block schematics with their estimated wire loads
and the bias block's schematic. Each drawn leaf's own configuration, and the
macro's, simulates that cell alone at every corner on its extraction.

.. list-table::
   :header-rows: 1
   :widths: 34 14 16 14 22

   * - Row
     - Limit
     - Worst value
     - Where
     - Source
   * - ccii_alpha, Y-to-X voltage gain
     - at least 0.98
     - 0.989
     - ss_cold
     - schematic with loads
   * - ccii_zp_bandwidth, X to ZP
     - at least 30 MHz
     - 56.9 MHz
     - ss_hot
     - schematic with loads
   * - ccii_zn_bandwidth, X to ZN
     - at least 30 MHz
     - 56.9 MHz
     - ss_hot
     - schematic with loads
   * - front_f3db, Y to Z of the conveyor pair, the slowest Z output
     - at least 33 MHz
     - 37.0 MHz
     - ss_hot
     - schematic with loads
   * - ccii_z_idle, Z output current at zero input against 2 Is
     - at most 0.333
     - 0.22
     - ff_hot
     - schematic with loads
   * - zcopy_headroom, PMOS Z copy margin over Vdsat, 200 mV peak
     - at least 100 mV
     - 202 mV
     - ss_cold
     - core and bias schematics
   * - rect_pos_standing, rect_neg_standing (2 Is)
     - 0.2 to 0.5 uA
     - 0.272 to 0.360 uA
     - ss_cold, tt
     - schematic with loads
   * - rect_pos_plus and minus, output at ±5 uA
     - ±2 %
     - 0.66 %
     - ff_hot
     - schematic with loads
   * - rect_neg_plus and minus, output at ±5 uA
     - ±2 %
     - 0.82 %
     - ff_hot
     - schematic with loads
   * - lshift_delay (lshift configuration), VDD 3.0 and 3.6 V, each output
       loaded by two switch gates and a route
     - 20 ns
     - 12.70 ns
     - ss_hot, 3.0 V
     - extracted lshift
   * - tgmux_ron (tgmux configuration) at VCM
     - 2 kOhm
     - 1.47 kOhm
     - ss_hot
     - extracted tgmux
   * - bias_ib_copy (bias configuration), IB copy current into a follower
       source
     - 9 to 11 uA
     - 10.12 to 10.34 uA
     - ss_hot, ff_hot
     - extracted bias
   * - rail_normal_gain, TSTP on VSS and TSTN on VDD
     - ±8 %
     - -2.18 %
     - ss_cold
     - macro
   * - rail_test_reading, INP on VSS and INN on VDD
     - ±2 %
     - -0.002 %
     - ff_hot
     - macro
   * - model_gain, the model's static gain
     - ±8 %
     - -1.25 %
     - ss_hot
     - model, fitted at the macro's pins
   * - core_function (core configuration), half-cycle error
     - ±10 %
     - -2.19 %
     - ss_cold
     - extracted core
   * - macro_gain_error (macro configuration), gain error at 1 MHz, 100 mV
       peak
     - ±8 %
     - -2.18 %
     - ss_cold
     - macro
   * - va_agreement, Verilog-A view against the whole circuit, fitted at
       every corner and with its defaults at tt
     - ±2 %
     - 0.18 %
     - ss_cold
     - view and macro
   * - overload_peak, input peak at which the gain error at 1 MHz reaches
       ±8 %
     - at least 200 mV
     - 322 mV
     - ss_cold
     - macro
   * - gain_error_mismatch, gain error under mismatch, mean ± 3 sigma of 30
       samples
     - ±8 %
     - -6.16 %
     - ss_cold
     - macro
   * - function_mismatch (stretch), worse half-cycle error, the same
     - ±10 %
     - -9.82 %
     - tt
     - macro

The planted faults of the whole circuit's and the core's configurations each
fail their row in the same run. The two whole-circuit faults of the core
rebuild the macro and its extraction. They are listed below with the figure that each one gave.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Fault
     - Slip
     - Caught by
   * - rect_pos_second_input
     - rect_pos takes its second input from ZN1, the copy of the same sign
       as its first input, in place of ZP2, in the schematic and the drawing
       alike
     - function_tt, -75.0 %
   * - transres_output_width
     - the output NMOS of both transresistor outputs, MN2A and MN2B, has
       four of its conveyor twin's sixteen fingers (7.6 um by 2 um), in
       the schematic and the drawing alike
     - model_gain, 100.2 to 102.5 %
   * - seq_no_break
     - the sequencer drops the break cycle between two steps
     - logic_bench, 502 failed checks
   * - core_zn_column_on_zp (core configuration)
     - the conveyor's ZN column lands on the ZP track in the layout alone
     - LVS

5 Typical curves
================

The rectified mean against the input peak at 1 MHz is shown in
doc/transfer.png. The circles are the whole circuit at 10, 25, 50, 100 and
200 mV peak (rect_lin bench, the macro's extraction), and the lines are the model at
1 mV steps, which no bench simulates. Below about 20 mV the mean rises above
(2/π) Vpeak because the standing current adds sqrt(iX² + 4 Is²) - abs(iX).
The deviation from the best-fit line is at most 0.323 % of the 200 mV mean.

.. image:: transfer.png

The drop of the rectified mean against frequency is shown in
doc/frequency.png. The circles are the whole circuit at 100 kHz, 5 and 20
MHz (rect_bw bench, the macro's extraction), and the lines are the model from 100
kHz to 50 MHz. The model's two poles and crossing loss are fitted at 5 and
20 MHz, so the curve beyond 20 MHz is an extrapolation. The drop at 5 MHz is
0.07 to 0.11 dB. The stretch goal of 1 dB at 20 MHz is met at ss_cold
(0.95 dB) and missed by 0.06 to 0.50 dB at the other corners (section 12.1).

.. image:: frequency.png

6 Mismatch
==========

Under the kit's mismatch models three rows judge the whole circuit at
every corner from 30 samples on the macro's extraction, each at mean ± 3
sigma: zero_output (±12 mV, a row of the specification), gain_error_mismatch
(±8 %, a project row) and function_mismatch (±10 %, a stretch row that
gates nothing). The table gives mean - 3 sigma and mean + 3 sigma of each
at each corner, and doc/zero_mismatch.png shows the zero-input output.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Gain error (%)
     - Worse half-cycle error (%)
     - Zero-input output (mV)
   * - tt
     - -5.52 to 3.30
     - -9.82 to 6.27
     - -0.98 to 4.77
   * - ss_cold
     - -6.16 to 2.63
     - -9.27 to 3.25
     - -1.14 to 4.60
   * - ss_hot
     - -5.83 to 2.93
     - -9.67 to 5.01
     - -0.92 to 4.84
   * - ff_hot
     - -5.44 to 3.35
     - -9.68 to 6.27
     - -0.83 to 4.93

.. image:: zero_mismatch.png

``make mismatch`` records 300 samples of rect_1m and rect_zero at tt on the
macro's extraction and on the schematic side by side, and 30 samples of the
self-test, in doc/mismatch.rst. Its runs were made on commit 104c124, the
design of this datasheet, in the clone of its CI run. No row judges it. Its
spread is given below.

.. list-table::
   :header-rows: 1
   :widths: 30 16 11 11 11 11 10

   * - Figure
     - Netlist
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
     - Outside the limit
   * - gain error (%)
     - extracted macro
     - -1.53
     - 1.69
     - -6.61
     - 3.55
     - 0 of 300
   * - gain error (%)
     - schematic
     - -1.46
     - 1.61
     - -6.28
     - 3.36
     - 0 of 300
   * - worse half-cycle error (%)
     - extracted macro
     - -2.57
     - 2.89
     - -11.23
     - 6.09
     - 0 of 300
   * - worse half-cycle error (%)
     - schematic
     - -2.54
     - 3.07
     - -11.74
     - 6.65
     - 0 of 300
   * - half-cycle asymmetry (%)
     - extracted macro
     - 0.30
     - 1.92
     - -5.47
     - 6.06
     - no row
   * - zero-input output (mV)
     - extracted macro
     - 1.80
     - 1.08
     - -1.43
     - 5.03
     - 0 of 300
   * - zero-input output (mV)
     - schematic
     - 1.97
     - 1.10
     - -1.33
     - 5.27
     - 0 of 300
   * - tester gain reading, (POS + NEG)/2 (mV)
     - extracted macro, 30 samples
     - 49.55
     - 0.92
     - 46.79
     - 52.32
     - no row
   * - tester offset reading, (POS - NEG)/2 (mV)
     - extracted macro, 30 samples
     - 0.57
     - 1.04
     - -2.54
     - 3.68
     - no row
   * - self-test balance, POS against NEG (%)
     - extracted macro, 30 samples
     - 2.28
     - 4.20
     - -10.31
     - 14.88
     - 23 of 30 outside ±2 %

The two netlists give one population. The gain error sigma is 1.69 % on
the macro and 1.61 % on the schematic, against 1.25 % and 1.33 % on the
design before the bandwidth work (runs of commit 373a95b, on its core's
extraction alone) and 3.12 % and
3.24 % on the first design (doc/mismatch_first_design.rst, 300 samples at
tt on the circuit of commit 53d45b5). The output pair at half its gate
area raised it (doc/bandwidth_budget.rst, section 2). A 30-sample mean ±
3 sigma scatters by about 0.43 sigma from one set of draws to the next,
and ngspice deals the draws in netlist order, so any change of netlist
deals new ones. Each mismatch row is therefore kept at least 1.5 such
scatters inside its limit on this record: gain_error_mismatch keeps
1.39 % against 1.09 % on the macro (1.72 % against 1.04 % on the
schematic), and zero_output 6.97 mV against 0.69 mV (6.73 mV against
0.71 mV). The worse half-cycle error reaches -11.23 % at mean - 3 sigma,
so on this record the stretch row function_mismatch would miss by 1.23 %,
although the 30 draws of the CI run meet it.

The self-test readings are affected as follows. Each conveyor copies its X
current to two Z+ outputs that share its diode masters, so a master's error
reaches OUTP and OUTN alike and cancels in the gain reading (POS + NEG)/2,
whose sigma is 0.92 mV of 49.6 mV (1.9 %), against 2.31 mV on the first
design. The same errors still split the half-cycles: the positive half
carries 2 iX + m1 - m2 and the negative 2 iX - m1 + m2, where m1 and m2 are
the two conveyors' master errors. The offset reading (POS - NEG)/2 therefore
holds the difference of the masters beside the conveyors' input offset.
Its sigma is 1.04 mV against 1.89 mV on the first design (30 samples each,
doc/mismatch_first_design.rst and doc/mismatch.rst). The
self-test balance, which the specification holds without mismatch, moves by
about 4 % for each mV of that reading, which is why the tester reads
(POS + NEG)/2 as the gain and (POS - NEG)/2 as the offset.

7 Range crossings
=================

The block benches run once at each crossing of the supply, temperature and
process ranges that no sign-off corner covers, recorded by ``make
crossings`` in doc/crossings.rst (run on commit 104c124, the block
schematics of this datasheet). Every block row is met at all five
crossings. The closest is rect_neg_standing at 0.464 uA against its 0.5 uA
limit, at fast transistors, 3.6 V and -40 C. The Z poles are 57.0 MHz or
more, lowest at slow transistors with best-case capacitors at 3.0 V and
125 C. The crossings run the ccii, rect, lshift and tgmux benches, not
front_ac or headroom.

8 Power
=======

The power row takes every supply at tt, 3.3 V and 27 C, with a 200 mV peak
carrier at 5 MHz and the clock running: 1.88 mW against 2 mW, on the
macro's extraction. The sequencer runs in co-simulation there and draws no
current, so its own power is taken from the flow's estimate of its routed
layout: 16.4 uW at the flow's default switching activity (finish report of
the seq_flow run), above the plan's 10 uW target for the logic. Both
together stay under 1.90 mW.

9 Behavioural model
===================

model/mairect.py is the behavioural model. The input v reaches the
rectifiers through the Z mirrors and the rectifiers' own mirrors, whose
poles are lumped into two equal poles at fz. With u the filtered input plus
the rectified input offset vos,

::

    s(u) = sqrt(u² + Vs²)
    y(u) = G+ s(u) + c s(u)²    for u ≥ 0
    y(u) = G- s(u) + c s(u)²    for u < 0

    mean(A, f) = <y(a sin ωt)> - 2 f Q a² / (a² + Vs²),   a = A / (1 + (f/fz)²)

G+ and G- carry the gain error and the half-cycle asymmetry, c the amplitude
nonlinearity, Vs the standing current (G Vs is the zero-input output), fz
the crossover bandwidth and Q the output area lost at each zero crossing
while the splitter nodes swing. Noise is an input-referred density en.

The command bench ``model`` fits every parameter at each corner at the
macro's pins in normal mode, from two ngspice runs with the bench fixture's
1 kOhm sources and 2 pF and 1 MOhm loads: a DC sweep of the transfer from
-200 to 200 mV with a .noise analysis at +50 mV, and DC sweeps of a current
into each output at zero input for the output resistance (model/transfer.sp),
and the carrier at 5 and 20 MHz (model/carrier.sp). A third run, the whole
circuit at 1 MHz and 100 mV peak (benches/rect_1m.sp), is compared with the
model and is not used in the fit. The fitted parameters are given below.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - G+ and G-
     - 0.9880
     - 0.9938
     - 0.9875
     - 0.9899
   * - asymmetry (G+ - G-)/G
     - under 0.001 %
     - under 0.001 %
     - under 0.001 %
     - under 0.001 %
   * - c
     - -0.043 /V
     - -0.164 /V
     - -0.072 /V
     - -0.054 /V
   * - vos
     - under 1 uV
     - under 1 uV
     - under 1 uV
     - under 1 uV
   * - Vs
     - 1.07 mV
     - 0.62 mV
     - 1.10 mV
     - 1.24 mV
   * - zero-input output G Vs
     - 1.05 mV
     - 0.62 mV
     - 1.08 mV
     - 1.22 mV
   * - fz, two equal poles
     - 56.1 MHz
     - 63.9 MHz
     - 47.1 MHz
     - 47.0 MHz
   * - Q, loss at each crossing
     - 4.0 mV ns
     - 27.6 mV ns
     - 10.7 mV ns
     - 8.9 mV ns
   * - en at 1 MHz, estimate from .noise
     - 22.6 nV/√Hz
     - 19.2 nV/√Hz
     - 29.7 nV/√Hz
     - 28.1 nV/√Hz
   * - output noise, 1 kHz to 10 MHz, estimate from .noise
     - 69 uV
     - 58 uV
     - 88 uV
     - 84 uV
   * - largest residual of the static fit
     - 0.03 mV
     - 0.93 mV
     - 0.08 mV
     - 0.07 mV
   * - output common-mode level against VCM
     - 46.5 mV
     - 64.9 mV
     - 21.7 mV
     - 12.9 mV
   * - output resistance of each output
     - 1.59 kOhm
     - 1.44 kOhm
     - 2.04 kOhm
     - 1.90 kOhm

The noise figures are estimates from .noise about the DC point at +50 mV,
with the two 1 kOhm source resistors included. ngspice has no periodic noise
analysis and its devices are silent in transient, so the noise of the
rectifier's switching at each crossing is not included. Offset and
asymmetry are zero without mismatch because the circuit is symmetric. Since
en holds the source resistors' noise, a simulation that drives the
Verilog-A view through the same two 1 kOhm sources adds their 5.8 nV/√Hz a
second time, which by the root sum of squares reads about 3.2 % high
against en of 22.6 nV/√Hz at tt.

The model's rectified mean at 1 MHz and 100 mV peak is compared with the
whole circuit on the macro's extraction below. This is the row
model_agreement. The model's drop at 5 MHz is given beside the whole
circuit's.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - model, mean at 1 MHz
     - 62.68 mV
     - 62.39 mV
     - 62.48 mV
     - 62.73 mV
   * - whole circuit, mean at 1 MHz
     - 62.69 mV
     - 62.27 mV
     - 62.49 mV
     - 62.74 mV
   * - error_pct
     - -0.01 %
     - 0.18 %
     - -0.01 %
     - -0.02 %
   * - Verilog-A view with this corner's fit, mean at 1 MHz
     - 62.68 mV
     - 62.39 mV
     - 62.48 mV
     - 62.73 mV
   * - va_fitted_error_pct
     - -0.01 %
     - 0.18 %
     - -0.01 %
     - -0.02 %
   * - model, drop at 5 MHz
     - 0.07 dB
     - 0.09 dB
     - 0.11 dB
     - 0.11 dB
   * - whole circuit, drop at 5 MHz (rect_bw)
     - 0.07 dB
     - 0.07 dB
     - 0.11 dB
     - 0.11 dB

9.1 Verilog-A view
------------------

model/mairect.va holds the same equations in Verilog-A for chip-level
simulation in ngspice. It is the module mairect_va with the pins INP, INN,
VCM, OUTP, OUTN, VDD and VSS in normal mode. The input passes through the
two equal poles as internal nodes with ddt and carries the input noise as
white_noise. The rectifier blends G+ and G- through zero, and the crossing
loss is Q/2 times the rate of change of a state that follows u|u|/(u² + Vs²)
over 1 ns, which removes 2 f Q a²/(a² + Vs²) on average. Each output is VCM
plus the output common-mode level plus or minus half the differential
output, driven through the output resistance. Gains, curvature, Q and the
common-mode level are taken to their open-circuit values by (1 MOhm +
Rout)/1 MOhm, since the bench fits them with its 1 MOhm loads. The view
draws no supply current and has no test mode. OpenVAF compiles only
continuous-time Verilog-A correctly, so the view holds no event function.

model/generate_view.py writes the file with the fit at tt as its
defaults. ``make view`` rewrites it from the records, and ``make
build/mairect.osdi`` compiles it with OpenVAF for any x86-64 host. A
simulation loads it as below.

::

    .control
    pre_osdi build/mairect.osdi
    .endc
    .model mairect_typ mairect_va
    NRECT  inp inn vcm outp outn vdd vss  mairect_typ

The model bench runs benches/rect_1m.sp with the view in place of the macro,
with the parameters fitted at each corner (table above) and at tt also with
the compiled defaults, which is the view that an integrator receives. The
defaults give 62.68 mV against 62.69 mV
(-0.014 %). The project row va_agreement holds the worse of
the two within ±2 % at every corner (0.18 % at ss_cold). The bench therefore
makes four ngspice runs at each corner and five at tt, one more than the
plan's four, and each run of the view takes about a second.

10 Self-test logic
==================

selftest_seq is 111 cells of the kit's standard-cell library on a die of
141 um by 147 um, routed by the stock ORFS flow (flow/run.py) with the slow
and fast corners and a 5 % derate. Its setup slack at the 10 MHz clock is
79.0 ns, its hold slack 0.12 ns, and the router leaves no violation.

The testbench tb/seq_tb.sv checks the sequencer cycle by cycle against a
reference model, with a model of the mux and rectifier that turns the
selects into the tester's readings. It covers every step, the break cycles,
the SETTLE and HOLD counts, TEST_EN falling in every step and break, a
TEST_EN pulse shorter than a clock, reset in a sequence and a clock that
stops and restarts, and reports 0 failed checks. The reset test
tb/seq_reset_tb.sv holds the inputs at X through reset and counts each
output bit on its own after release: 0 unknown bits.

A reset in the middle of a step lowers the step's select and raises
SEL_NORM on the same asynchronous edge, with no break cycle. The
specification asks only that the sequencer selects SEL_NORM after reset, and
no row judges the overlap that the level shifters could give there.

11 Layout
=========

mairect is drawn as four leaves, each written by a gdstk script of its own
from its schematic's sizes, with the kit's device cells made by its KLayout
PCells, and assembled into the macro mairect by layout/mairect.py. Each leaf
and the macro pass DRC in the kit's deck, LVS and extraction in their own
configurations, and the project's own checks of LU.b and of the wide-line
spacing. The table below gives each cell with its extraction (``make gds pex
lef rules antenna wiring`` in the same CI run).

.. list-table::
   :header-rows: 1
   :widths: 14 22 16 16 32

   * - Cell
     - Size
     - Wiring
     - Well junctions
     - Drawing
   * - core
     - 162.6 um x 129.2 um
     - 1768 fF
     - 1547 fF in 30
     - output and follower pairs in a common-centroid cross of isolated
       wells, Z mirrors and rectifier mirrors interdigitated
   * - bias
     - 53.3 um x 33.5 um
     - 166 fF
     - 46.1 fF in 1
     - IB masters and copies interdigitated in one NMOS and one PMOS row,
       bias lines leaving on the east edge
   * - tgmux
     - 20.4 um x 22.0 um
     - 59.2 fF
     - 18.1 fF in 1
     - Y1 and Y2 switches mirrored about one axis around one n-well at VDD,
       NMOS in the substrate
   * - lshift
     - 18.0 um x 14.1 um
     - 19.3 fF
     - 25.1 fF in 2
     - input inverter in an n-well at VDDD, latch and output PMOS in an
       n-well at VDD, the two wells at least 1.8 um apart
   * - mairect
     - 247.7 um x 134.2 um
     - 2177 fF
     - 1711 fF in 40
     - one core, bias block and mux and four level shifters, routed on
       fixed tracks, fifteen pins at the edge, a VSS tie ring

Each splitter node of the core carries 5.8 to 6.2 fF of wiring against the
10 fF budget, since each Z output's PMOS cascode beside the splitters puts
a drain of half the copy's width on the node. The mux's Y1 and Y2 carry 7.67 fF of wiring each and INP and
INN 2.82 fF each, within 0.001 fF of each other. The level shifter's latch
PMOS are 0.3 um by 4.5 um, the narrowest that the kit's pmosHV cell draws at
the W/L of the first design's 0.2 um by 3 um. Its latch nodes carry 6.6 fF
of wiring each, and its bench loads OUT with two NMOS switch gates and
OUTB with two PMOS switch gates, each with a 10 fF route, which come to
31 fF and 14 fF of gate charge over a full swing (a single ramp at tt and
3.3 V outside CI, quoted in benches/lshift.sp). Its delay rose from
8.46 ns on the schematic with 30 fF loads (CI run of commit 8beee04) to
12.70 ns on the extraction, against 20 ns.

The macro places the core in the east, with the mux on its axis 6 um to the
west, the bias block above the mux and the four level shifters in a row
below it. VDD, VSS and IBIAS leave on the north edge, INP, INN, TSTP, TSTN
and VCM on the west, OUTP and OUTN on the east, and VDDD and the four
selects on the south. The core's own VDD and VSS columns run on to the
north edge as the supply pins, and every other leaf is strapped to them.
Y1 and Y2 leave the mux as mirror images and cross the core on Metal5 with
equal lengths and bends, and the select lines stay south of the mux behind
a VSS shield column. VDDD reaches the level shifters alone. A ptap ring at
the edge and two tie strips between the leaves keep every point within the
LU.b distance of a substrate tie.

The macro's extraction is flat, with the labels of every leaf prefixed by
its instance's name, and lists the devices leaf by leaf in the instance
order of ip/mairect.spice, the core first in the order of its own
extraction, so the core is dealt the same mismatch draws as before it was
placed. The mux and the routes add 14.40 fF to Y1 and 15.08 fF to Y2 (of
which 7.67 fF each is the mux's own), and the routes 6.09 fF to OUTP and
6.97 fF to OUTN, which carry 66.41, 67.08, 91.51 and 92.13 fF in all. The kit's antenna deck (run_drc.py with --antenna_only, on one
thread) finds no violation on the macro. build/lef/mairect.lef, written by
Magic with ``lef write -pinonly``, gives CLASS BLOCK, the size of 247.675 um
by 134.220 um, one PIN on its own metal for each of the fifteen pins and
every other shape under OBS.

The five layouts are shown below: the core, the bias block, the mux, the
level shifter and the macro.

.. image:: core_layout.png

.. image:: bias_layout.png

.. image:: tgmux_layout.png

.. image:: lshift_layout.png

.. image:: macro_layout.png

12 Figures not met and caveats
==============================

The stretch row bandwidth_20m is met at ss_cold (0.95 dB) and missed at tt,
ss_hot and ff_hot (1.06, 1.50 and 1.49 dB against 1 dB) on the macro's
extraction. It gates nothing. The stretch row function_mismatch is met at
every corner on this run's draws (-9.27 to -9.82 % at mean - 3 sigma
against ±10 %). Every other row is met.

12.1 Drop at 20 MHz
-------------------

The drop at 20 MHz has three parts: the two followers of each conveyor,
which drive the gates of its output pair through their own 1/gm, the Z
mirrors' masters, and the charge that each splitter node takes at each zero
crossing. The table below splits the drop of rect_bw on the macro by the
single-pole loss 10 log(1 + (20 MHz / f)²) of the front-end pole
(front_f3db, the conveyor pair's Y-to-Z pole) and of the Z pole
(ccii_zp_bandwidth), both from block benches on the schematic with
estimated loads. The follower part is the front end's loss less the Z
pole's, and the rest is the crossing together with what the extraction adds
to the follower and splitter nodes.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Part
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - drop at 20 MHz, macro (rect_bw)
     - 1.06 dB
     - 0.95 dB
     - 1.50 dB
     - 1.49 dB
   * - front-end pole (front_f3db)
     - 45.6 MHz
     - 51.2 MHz
     - 37.0 MHz
     - 37.5 MHz
   * - Z pole (ccii_zp_bandwidth)
     - 71.0 MHz
     - 79.2 MHz
     - 56.9 MHz
     - 59.0 MHz
   * - follower poles
     - 0.43 dB
     - 0.35 dB
     - 0.61 dB
     - 0.61 dB
   * - Z pole
     - 0.33 dB
     - 0.27 dB
     - 0.51 dB
     - 0.47 dB
   * - crossing and extraction
     - 0.29 dB
     - 0.33 dB
     - 0.38 dB
     - 0.41 dB

The first matched design read 2.81, 2.34, 3.74 and 3.71 dB (CI run of
commit 3c18b05). doc/bandwidth_budget.rst works the parts by hand from the
kit's gate capacitance and the gm/ID tables, weighs each lever, and records
three attempts on the schematic, each adding one lever to the one before.
They are given side by side below, with the worst of the four corners
where a figure is given at more than one.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Figure (schematic)
     - First point
     - Attempt 1, Z cascodes
     - Attempt 2, half-area output pair
     - Attempt 3, followers at 1.5 IB
   * - drop at 20 MHz, tt and ss_hot
     - 2.34 and 3.14 dB
     - 2.19 and 2.88 dB
     - 1.07 and 1.48 dB
     - 0.71 and 1.00 dB
   * - gain error sigma, ss_cold, 30 samples
     - 1.41 %
     - 1.29 %
     - 1.59 %
     - 1.61 %
   * - zero-input output, ff_hot, mean + 3 sigma
     - 5.93 mV
     - 5.45 mV
     - 6.37 mV
     - 6.38 mV
   * - Z copy margin over Vdsat, ss_cold, 200 mV peak
     - 241 mV
     - 201 mV
     - 202 mV
     - 202 mV
   * - power at tt
     - 1.846 mW
     - 1.862 mW
     - 1.854 mW
     - 1.881 mW

Attempt 3 is the design of this datasheet. The limit is set at the hot
corners by the Z pole and the follower poles. At a fixed gm/ID and fixed
matching a mirror's pole rises only with its current, and the followers'
gm only with theirs, while the power row keeps the analog part under 1.9 mW
and the followers already carry what it leaves. A smaller output pair
again would raise the gain error sigma at ss_cold past the margin that the
mismatch row needs, and a follower with a loop of its own cannot bias with
Y at VCM in its plain form. The row therefore stays a printed stretch miss
at tt, ss_hot and ff_hot.

12.2 The resize for matching
----------------------------

The resize that holds the gain under mismatch spent current on the signal
path, and the stretch row at 20 MHz is traded against it. The figures on
either side of the resize are given below, each the worst over the four
corners where a row judges more than one, on the extracted core unless the
row says otherwise. Before is the CI run of commit ee3d97d, after is the CI
run of commit 8beee04, except where a record is named. Both come before the
bandwidth work of section 12.1.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Before the resize
     - After the resize
   * - drop at 20 MHz (bandwidth_20m)
     - 3.84 dB (ss_hot)
     - 3.74 dB (ss_hot)
   * - drop at 5 MHz (bandwidth_5m)
     - 0.33 dB (ss_hot)
     - 0.33 dB (ss_hot)
   * - X-to-ZP pole (ccii_zp_bandwidth, schematic with loads)
     - 42.2 MHz (ss_hot)
     - 51.7 MHz (ss_hot)
   * - X-to-ZN pole (ccii_zn_bandwidth, schematic with loads)
     - 38.0 MHz (ss_hot)
     - 51.7 MHz (ss_hot)
   * - power at tt
     - 1.42 mW
     - 1.84 mW
   * - gain error sigma under mismatch, tt, extracted core
     - 3.12 % (300 samples, doc/mismatch_first_design.rst)
     - 1.25 % (300 samples, the record of commit 373a95b)

The ZN output is now a copy of the same kind as ZP, so both Z poles are one
figure, and the current scaled with W at fixed L raised them. The drop at 20
MHz moved little: at ss_hot the model's lumped pole fz, fitted on the core
through the rectifiers, moved only from 28.6 to 29.6 MHz, and its loss at
each crossing Q rose from 70.3 to 82.2 mV ns (the records of the CI runs of
commits ee3d97d and 8beee04), so the faster Z outputs did not carry through to the
rectified mean at 20 MHz.

12.3 Caveats
------------

The cases below hold with little margin or are not judged by any row.

- The worse half-cycle error under mismatch reaches -9.82 % at mean - 3
  sigma (tt), 0.18 % inside its stretch limit on this run's draws, because
  the two conveyors' master errors still split the half-cycles (section 6).
- Each Z output's PMOS cascode leaves saturation near the top of its
  splitter node's swing at every corner but ff_hot, at 200 mV peak, where
  the node reaches 2.52 V at ss_cold and 3.0 V. The copy under it keeps
  202 mV over its Vdsat there (row zcopy_headroom), and the cascode keeps
  49 mV at zero input at ss_cold.
- The zero-input output under mismatch is simulated without any gradient
  term.
- The selftest and power benches reach their operating point only through
  ngspice's transient fallback, which signoff notes. Both figures are taken
  from windows after the sequencer and the carrier have settled.
- The sequencer's own power is an estimate of the flow (section 8) and
  exceeds the plan's 10 uW target.
- signoff prints the whole-circuit rows as met on the schematic because the
  benches' select ties and buffers are the kit's cells, simulated from its
  netlists. The macro itself is simulated from its extraction.
- When the macro was first drawn (CI run of commit 3c18b05), against the CI
  run of commit b2352a9, whose leaves were extracted one by one with an
  estimated 10 fF on each route between them, the macro's extraction moved the worst gain error by 0.00004 %, the 5 MHz drop by
  0.0002 dB and linearity by 0.0003 %, all three slightly worse, and the
  worse half-cycle error under mismatch from -12.1549 to -12.1550 %. The
  zero-input row is unchanged to all printed digits (5.6063 mV), the gain
  under mismatch moved by 0.00004 % and power by 0.00001 mW, and the
  model's disagreement fell from 0.163 to 0.160 %. The leaves' devices keep
  their order and so their mismatch draws.
- The Verilog-A view serves normal mode alone. It draws no supply current,
  does not switch to the test inputs, and does not show the zero-input
  output's spread under mismatch.
