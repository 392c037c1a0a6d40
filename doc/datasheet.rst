.. ---------------------------------------------------------------------------
.. datasheet.rst    mairect datasheet
.. ---------------------------------------------------------------------------

=================
mairect datasheet
=================

Fully differential precision full-wave rectifier on IHP SG13G2, for the
receive channel of an inductive position sensor.

Unless a figure names another run, every figure in this datasheet comes from
the signoff run of commit ee3d97d, made by the CI script ``.ci/run`` on a
clean clone of that commit (``signoff run signoff/mairect.toml``, SIGNOFF
PASS, and ``signoff run signoff/core.toml``, SIGNOFF PASS). Its figures are
kept in doc/records/rows.csv and doc/records/figures.csv, written by
``make records`` from that run, and the plots are drawn from them by
``make figures``. The commit after that run changes only the records, the
plots and the name of the run in this datasheet, the README and the design
review table.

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
conveyor copies iX to a Z+ and a Z- output. A positive and a negative current
rectifier each split their two Z inputs with a complementary common-gate pair
at a standing current Is and deliver sqrt(iX² + 4 Is²). Two 2-MOSFET
transresistors, built as the conveyors' own output pairs with their gates
held by a replica follower at VCM, turn the rectified currents back into
voltage. The transresistance equals the conveyors' X-port resistance by a
ratio of like devices, so the gain tracks process and temperature. Every
follower and output device whose source is off its rail sits in its own
isolated well tied to its source, which removes the body effect from that
ratio.

The block diagram below shows the signal path. The self-test logic and the
level shifters run from VDDD and everything else from VDD.

::

    INP INN TSTP TSTN VCM ──► tgmux ──► Y1, Y2

    Y1 ──► ccii 1 ── X ──┬── X ── ccii 2 ◄── Y2
           ZP1  ZN1      │        ZP2  ZN2      (ZP1 = +iX, ZP2 = -iX)

    ZP1, ZP2 ──► rect_pos ── +sqrt(iX²+4Is²) ──► transres A ──► OUTP
    ZN1, ZN2 ──► rect_neg ── -sqrt(iX²+4Is²) ──► transres B ──► OUTN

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

3 Operation
===========

3.1 Normal operation
--------------------

After reset the sequencer selects SEL_NORM, and the mux connects INP to Y1
and INN to Y2. OUTP rises and OUTN falls by half the rectified input each, so
that VOUTP - VOUTN follows the full-wave rectified input. At zero input the
output stands at 4 Is RT, which is 1.6 to 2.9 mV over the corners (model
parameter G Vs in section 9, fitted on the extracted core). The output's mean over whole carrier periods
is the rectified mean that the rows judge.

3.2 Test operation
------------------

When TEST_EN rises the sequencer steps the mux through three DC stimuli, and
a tester reads the output at each. Every step is entered through one break
cycle with all selects low, waits SETTLE clocks and then asserts READY for
HOLD clocks. After the zero step DONE is asserted and the zero state is held.
When TEST_EN falls at any time, the sequencer returns through a break cycle
to SEL_NORM. The steps are listed below.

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
vos, so it moves POS against NEG by about 4 % for each mV while leaving their
mean alone. Without mismatch the self-test readings at every corner are
49.17 to 49.62 mV for both POS and NEG (selftest bench, whole circuit on
the extracted core with the sequencer in co-simulation), and the zero step reads 1.74 to 3.27 mV.

4 Electrical characteristics
============================

The table below gives every row of the specification with its limit, its
worst value over the four corners and where it occurs. The corners are tt
(3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 125 C) and ff_hot
(3.6 V, 125 C), with the kit's worst-case or best-case resistors and
capacitors at the slow and fast corners. The source column says which
netlist carries the figure. "Extracted core" means that the drawn core is
simulated from its extraction (Magic's capacitance-only netlist plus the well
junctions), with the bias block, the mux and the level shifters as
schematics with estimated wire loads. signoff prints these rows as met on
the schematic, because those three blocks are not drawn.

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
     - -1.36 %
     - tt
     - extracted core
   * - function, the same at every corner
     - ±10 %
     - -1.91 %
     - ss_cold
     - extracted core
   * - gain_error, rectified mean, 1 MHz, 100 mV peak
     - ±8 %
     - -1.91 %
     - ss_cold
     - extracted core
   * - bandwidth_5m, drop at 5 MHz against 100 kHz
     - 1 dB
     - 0.33 dB
     - ss_hot
     - extracted core
   * - linearity, 10 to 200 mV peak, share of the 200 mV mean
     - 1 %
     - 0.13 %
     - ff_hot
     - extracted core
   * - zero_output, mean and 3 sigma of 30 mismatch samples
     - ±12 mV
     - 11.66 mV
     - ff_hot
     - extracted core
   * - selftest_balance, +50 against -50 mV, no mismatch
     - ±2 %
     - 0.00 %
     - every corner
     - extracted core
   * - power, 200 mV peak, 5 MHz, clock running
     - 2 mW
     - 1.42 mW
     - tt
     - extracted core
   * - model_agreement, model against whole circuit, 1 MHz, 100 mV peak
     - ±2 %
     - -0.17 %
     - ss_hot
     - model and extracted core
   * - bandwidth_20m (stretch), drop at 20 MHz
     - 1 dB
     - 3.84 dB, missed
     - ss_hot
     - extracted core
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
rect benches simulate the block schematics with their estimated wire loads,
and the core's own configuration simulates the drawn core at every corner.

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
     - 0.992
     - ss_cold
     - schematic with loads
   * - ccii_zp_bandwidth, X to ZP
     - at least 30 MHz
     - 42.2 MHz
     - ss_hot
     - schematic with loads
   * - ccii_zn_bandwidth, X to ZN
     - at least 30 MHz
     - 38.0 MHz
     - ss_hot
     - schematic with loads
   * - rect_pos_standing, rect_neg_standing (2 Is)
     - 0.2 to 0.5 uA
     - 0.276 to 0.366 uA
     - ss_cold, tt
     - schematic with loads
   * - rect_pos_plus and minus, output at ±5 uA
     - ±2 %
     - 1.46 %
     - ff_hot
     - schematic with loads
   * - rect_neg_plus and minus, output at ±5 uA
     - ±2 %
     - 1.41 %
     - ff_hot
     - schematic with loads
   * - lshift_delay, VDD 3.0 and 3.6 V
     - 20 ns
     - 8.46 ns
     - ss_hot, 3.0 V
     - schematic
   * - tgmux_ron at VCM
     - 2 kOhm
     - 1.47 kOhm
     - ss_hot
     - schematic
   * - rail_normal_gain, TSTP on VSS and TSTN on VDD
     - ±8 %
     - -1.91 %
     - ss_cold
     - extracted core
   * - rail_test_reading, INP on VSS and INN on VDD
     - ±2 %
     - -0.002 %
     - ff_hot
     - extracted core
   * - model_gain, the model's static gain
     - ±8 %
     - -1.49 %
     - ss_cold
     - model, fitted on the extracted core
   * - core_function (core configuration), half-cycle error
     - ±10 %
     - -1.92 %
     - ss_cold
     - extracted core

The planted faults of both configurations each fail their row in the same
run. They are listed below with the figure that each one gave.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Fault
     - Slip
     - Caught by
   * - rect_pos_second_input
     - rect_pos takes its second input from ZN2, in the schematic and the
       drawing alike
     - function_tt, -74.8 %
   * - transres_output_width
     - the transresistors' output NMOS copies the follower's 16 um in four
       fingers, in the schematic and the drawing alike
     - model_gain, 38.7 to 41.0 %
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
200 mV peak (rect_lin bench, extracted core), and the lines are the model at 1 mV steps,
which no bench simulates. Below about 20 mV the mean rises above (2/π) Vpeak
because the standing current adds sqrt(iX² + 4 Is²) - abs(iX). The
deviation from the best-fit line is at most 0.132 % of the 200 mV mean.

.. image:: transfer.png

The drop of the rectified mean against frequency is shown in
doc/frequency.png. The circles are the whole circuit at 100 kHz, 5 and
20 MHz (rect_bw bench, extracted core), and the lines are the model from 100 kHz to 50 MHz.
The model's two poles and crossing loss are fitted at 5 and 20 MHz, so the
curve beyond 20 MHz is an extrapolation. The drop at 5 MHz is 0.18 to
0.33 dB, and the stretch goal of 1 dB at 20 MHz is missed by 1.4 to 2.8 dB.

.. image:: frequency.png

6 Mismatch
==========

The zero-input output under the kit's mismatch models is judged by the row
zero_output at every corner, 30 samples each, on the extracted core. Its mean and three sigma lie
inside ±12 mV at every corner, as doc/zero_mismatch.png shows, with only
0.34 mV of margin at ff_hot. The spread of each corner is given below.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - Mean - 3 sigma
     - Mean + 3 sigma
   * - tt
     - -3.48 mV
     - 11.09 mV
   * - ss_cold
     - -4.11 mV
     - 10.74 mV
   * - ss_hot
     - -3.38 mV
     - 11.16 mV
   * - ff_hot
     - -2.62 mV
     - 11.66 mV

.. image:: zero_mismatch.png

The other figures under mismatch are recorded at tt by ``make mismatch`` in
doc/mismatch.rst (30 samples on the extracted core, run at commit 0209bc0,
whose core, bias, mux and shifters are those of this datasheet). No row
judges them. The table below gives their spread.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Figure
     - Mean
     - Sigma
     - Samples outside the row's limit
   * - gain error, 1 MHz, 100 mV peak
     - -0.16 %
     - 3.73 %
     - 3 of 30 outside ±8 %
   * - worse half-cycle error
     - 0.16 %
     - 5.76 %
     - 4 of 30 outside ±10 %
   * - self-test balance, POS against NEG
     - 2.23 %
     - 7.44 %
     - 26 of 30 outside ±2 %
   * - tester gain reading, (POS + NEG)/2
     - 50.14 mV
     - 2.31 mV
     - no row
   * - tester offset reading, (POS - NEG)/2
     - 0.55 mV
     - 1.89 mV
     - no row
   * - zero step
     - 3.80 mV
     - 2.43 mV
     - no row

The specification holds the gain error at every corner without a mismatch
statistic, and the self-test balance without mismatch. Under mismatch the
gain error spreads with a sigma of 3.7 %, and the self-test balance follows
the conveyors' offset at about 4 % for each mV, which is why the tester reads
(POS + NEG)/2 and (POS - NEG)/2 instead.

7 Range crossings
=================

The block benches run once at each crossing of the supply, temperature and
process ranges that no sign-off corner covers, recorded by ``make
crossings`` in doc/crossings.rst (run at commit 920e413 on the same block
schematics).
Every block row is met at all five crossings. The closest is
rect_neg_standing at 0.472 uA against its 0.5 uA limit, at fast transistors,
3.6 V and -40 C.

8 Power
=======

The power row takes every supply at tt, 3.3 V and 27 C, with a 200 mV peak
carrier at 5 MHz and the clock running: 1.42 mW against 2 mW, on the
extracted core. The sequencer
runs in co-simulation there and draws no current, so its own power is taken
from the flow's estimate of its routed layout: 16.4 uW at the flow's
default switching activity (finish report of the seq_flow run), above the
plan's 10 uW target for the logic. Both together stay under 1.45 mW.

9 Behavioural model
===================

model/mairect.py is the behavioural model. The input v reaches the
rectifiers through the Z mirrors and the rectifiers' own mirrors, whose poles
are lumped into two equal poles at fz. With u the filtered input plus the
rectified input offset vos,

::

    s(u) = sqrt(u² + Vs²)
    y(u) = G+ s(u) + c s(u)²    for u ≥ 0
    y(u) = G- s(u) + c s(u)²    for u < 0

    mean(A, f) = <y(a sin ωt)> - 2 f Q a² / (a² + Vs²),   a = A / (1 + (f/fz)²)

G+ and G- carry the gain error and the half-cycle asymmetry, c the amplitude
nonlinearity, Vs the standing current (G Vs is the zero-input output), fz the
crossover bandwidth and Q the output area lost at each zero crossing while
the splitter nodes swing. Noise is an input-referred density en.

The command bench ``model`` fits every parameter at each corner from three
ngspice runs: a DC sweep of the core's transfer from -200 to 200 mV with a
.noise analysis at +50 mV (model/transfer.sp), the core at 5 and 20 MHz
(model/carrier.sp), and the whole circuit at 1 MHz and 100 mV peak
(benches/rect_1m.sp). The first two drive the core's Y ports through 1 kOhm
with the bias block, on the extracted core. The whole circuit is not used
in the fit. The fitted parameters are given below.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - G+ and G-
     - 0.9897
     - 0.9851
     - 0.9858
     - 0.9931
   * - asymmetry (G+ - G-)/G
     - under 0.001 %
     - under 0.001 %
     - under 0.001 %
     - under 0.001 %
   * - c
     - -0.047 /V
     - -0.054 /V
     - -0.049 /V
     - -0.051 /V
   * - vos
     - under 1 uV
     - under 1 uV
     - under 1 uV
     - under 1 uV
   * - Vs
     - 2.22 mV
     - 1.67 mV
     - 2.26 mV
     - 2.89 mV
   * - zero-input output G Vs
     - 2.19 mV
     - 1.64 mV
     - 2.23 mV
     - 2.87 mV
   * - fz, two equal poles
     - 32.6 MHz
     - 35.6 MHz
     - 28.6 MHz
     - 28.9 MHz
   * - Q, loss at each crossing
     - 29.1 mV ns
     - 18.9 mV ns
     - 70.3 mV ns
     - 64.8 mV ns
   * - en at 1 MHz, estimate from .noise
     - 36.6 nV/√Hz
     - 30.8 nV/√Hz
     - 47.7 nV/√Hz
     - 45.8 nV/√Hz
   * - output noise, 1 kHz to 10 MHz, estimate from .noise
     - 113 uV
     - 95 uV
     - 146 uV
     - 142 uV
   * - largest residual of the static fit
     - 0.18 mV
     - 0.10 mV
     - 0.28 mV
     - 0.41 mV

The noise figures are estimates from .noise about the DC point at +50 mV,
with the two 1 kOhm source resistors included. ngspice has no periodic noise
analysis and its devices are silent in transient, so the noise of the
rectifier's switching at each crossing is not included. Offset and
asymmetry are zero without mismatch because the circuit is symmetric.

The model's rectified mean at 1 MHz and 100 mV peak is compared with the
whole circuit on the extracted core below. This is the row model_agreement. The model's drop at
5 MHz, on the core alone, is given beside the whole circuit's.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - model, mean at 1 MHz
     - 62.74 mV
     - 62.41 mV
     - 62.38 mV
     - 62.91 mV
   * - whole circuit, mean at 1 MHz
     - 62.80 mV
     - 62.45 mV
     - 62.49 mV
     - 63.01 mV
   * - error_pct
     - -0.08 %
     - -0.06 %
     - -0.17 %
     - -0.16 %
   * - model, drop at 5 MHz
     - 0.24 dB
     - 0.20 dB
     - 0.36 dB
     - 0.34 dB
   * - whole circuit, drop at 5 MHz (rect_bw)
     - 0.23 dB
     - 0.18 dB
     - 0.33 dB
     - 0.33 dB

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

The core (ccii x2, rect_pos, rect_neg, transres x2) is one drawn cell of
116.6 um by 151.3 um, shown in doc/core_layout.png. It passes DRC in the
kit's deck, LVS and extraction in the core's configuration. Its extraction
holds 1518 fF of wiring and 1655 fF in 30 well junctions, and each splitter
node carries 8.0 to 8.5 fF of wiring against the 10 fF budget.

.. image:: core_layout.png

12 Figures not met and caveats
==============================

The stretch row bandwidth_20m is missed at every corner (2.40 to 3.84 dB
against 1 dB) and gates nothing. Every other row is met. The cases below
hold with little margin or are not judged by any row.

- zero_output keeps only 0.34 mV of margin at ff_hot, and no gradient term
  is simulated.
- Under mismatch the gain error spreads with a sigma of 3.7 % at tt, and 3
  of 30 samples lie outside ±8 % (section 6).
- The selftest and power benches reach their operating point only through
  ngspice's transient fallback, which signoff notes. Both figures are taken
  from windows after the sequencer and the carrier have settled.
- The sequencer's own power is an estimate of the flow (section 8) and
  exceeds the plan's 10 uW target.
