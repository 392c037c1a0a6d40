# mairect

mairect is a fully differential precision full-wave rectifier for the receive channel of an inductive position-sensor chip. It turns a differential carrier of 10 to 200 mV peak, up to 5 MHz, into a differential output equal to the carrier's rectified mean, with a nominal gain of one and no diode threshold. It is built at transistor level on IHP SG13G2 with sg13_hv MOS, runs from 3.0 to 3.6 V and -40 to 125 C, and takes its 10 uA bias current, its mid-supply reference VCM and its clock from the system. It is delivered as a drawn macro of 238.7 um by 134.0 um with its abstract, netlists, a Verilog-A view, a Python model and a datasheet, beside the self-test sequencer's RTL and routed block.

Two class-AB second-generation current conveyors of Bruun's translinear form take the input on their Y ports with their X ports joined, so the differential input becomes a current with no resistor. Each conveyor copies its X current to two Z+ outputs of the same kind, ZP and ZN. A positive full-wave current rectifier takes the two ZP copies and a negative one the two ZN copies, so an error of a conveyor's diode master reaches OUTP and OUTN alike and cancels in the differential output. Two 2-MOSFET transresistors, referenced to VCM, turn the rectified currents back into voltage.

The transresistor is the conveyor's own class-AB output pair with its gates held by a replica of the follower stage. Both transresistors share one replica follower pair, so its offset is common to OUTP and OUTN and cancels too. It therefore has the same V-I function as an X port, and the gain is one by a ratio of like devices, which tracks process and temperature. This holds only without body effect, so every NMOS of the follower and output pairs whose source is off VSS sits in its own isolated p-well (nBuLay under an NWell ring) and every such PMOS in its own n-well, each tied to its source. The switches of the input mux have their NMOS bodies at VSS and their n-wells at VDD, so a pin tied to either rail on the board leaves the selected path alone.

## 1 Block diagram and floorplan

The conveyors, the rectifiers and the transresistors form one drawn cell, core. The bias block, the input mux and the level shifter are leaves of their own, and layout/mairect.py assembles one core, bias block and mux and four level shifters into the macro mairect, whose floorplan is shown beside the block diagram. The logic and the level shifters run from the 1.2 V supply VDDD, and everything else from VDD.

<table>
<tr>
<td>
<pre>
 INP INN TSTP TSTN VCM ──► tgmux ──► Y1, Y2

 Y1 ──► ccii 1 ── X ──┬── X ── ccii 2 ◄── Y2
        ZP1  ZN1      │        ZP2  ZN2
   (ZP1 = ZN1 = +iX, ZP2 = ZN2 = -iX)

 ZP1, ZP2 ──► rect_pos ──► transres A ──► OUTP
 ZN1, ZN2 ──► rect_neg ──► transres B ──► OUTN
   (each rectifier gives sqrt(iX² + 4 Is²);
    A and B share one replica follower pair)

 CLK RST_N TEST_EN ──► selftest_seq
      ──► lshift x4 ──► tgmux selects
 IBIAS ──► bias ──► bias nets of every block
</pre>
</td>
<td><img src="doc/macro_layout.png" alt="mairect macro" width="420"></td>
</tr>
</table>

The core fills the east of the macro, with the mux on its axis to the west, the bias block above the mux and the four level shifters in a row below it. VDD, VSS and IBIAS leave on the north edge, INP, INN, TSTP, TSTN and VCM on the west, OUTP and OUTN on the east, and VDDD and the four selects on the south.

## 2 Results

The table below gives the worst value of each row over the four corners (tt, ss_cold, ss_hot, ff_hot). Every figure comes from the CI run `.ci/run` on a clean clone of commit 104c124, through `signoff run signoff/mairect.toml`, which ended in SIGNOFF PASS, and every whole-circuit figure is simulated on the macro's flat extraction (build/pex/mairect.spice: the four leaves and the routes between them, with every leaf's well junctions). The datasheet, doc/datasheet.rst, gives the same figures with every corner, the pin table, the model's parameters and the plots. The benches tie the selects with the kit's tie cells, and the selftest bench drives them through the kit's buffers, which signoff simulates from the kit's netlists with no layout, so it prints the whole-circuit rows as met on the schematic.

| Row | Limit | Worst value | Where | Source |
|---|---|---|---|---|
| function_tt, worse half-cycle error | ±10 % | -1.53 % | tt | macro |
| function, worse half-cycle error | ±10 % | -2.19 % | ss_cold | macro |
| gain_error at 1 MHz, 100 mV peak | ±8 % | -2.18 % (tt: -1.53 %) | ss_cold | macro |
| bandwidth_5m, drop against 100 kHz | 1 dB | 0.11 dB | ss_hot | macro |
| linearity, 10 to 200 mV peak | 1 % | 0.32 % | ss_cold | macro |
| zero_output, mean and 3 sigma of 30 samples | ±12 mV | 4.93 mV | ff_hot | macro |
| selftest_balance, without mismatch | ±2 % | 0.00 % | every corner | macro |
| power at 200 mV peak, 5 MHz | 2 mW | 1.88 mW | tt | macro |
| bandwidth_20m (stretch) | 1 dB | 1.50 dB, missed (met at ss_cold, 0.95 dB) | ss_hot | macro |
| model_agreement, model against the whole circuit | ±2 % | 0.18 % | ss_cold | model, fitted at the macro's pins |
| logic_bench, failed checks of the sequencer testbench | 0 | 0 | Icarus | RTL |
| logic_reset, unknown output bits after reset | 0 | 0 | Icarus | RTL |
| logic_setup, slow and fast corners, 5 % derate | at least 0 ns | 78.96 ns | routed layout | ORFS flow |
| logic_hold, slow and fast corners, 5 % derate | at least 0 ns | 0.12 ns | routed layout | ORFS flow |
| logic_route, violations left by the router | 0 | 0 | routed layout | ORFS flow |

The self-test balance is zero to the simulator's precision because the circuit is symmetric under the exchange of Y1 and Y2. Only mismatch moves it (doc/mismatch.rst, and doc/design_review.rst, finding 7).

The project adds the rows below from the plan's budgets, from the same run. The ccii and rectifier benches simulate the block schematics with estimated wire loads (benches/block_loads.spice) and the bias block's schematic.

| Row | Limit | Worst value | Where | Source |
|---|---|---|---|---|
| ccii_alpha, Y-to-X voltage gain | at least 0.98 | 0.989 | ss_cold | schematic with loads |
| ccii_zp_bandwidth, X to ZP | at least 30 MHz | 56.9 MHz | ss_hot | schematic with loads |
| ccii_zn_bandwidth, X to ZN | at least 30 MHz | 56.9 MHz | ss_hot | schematic with loads |
| front_f3db, Y to Z of the conveyor pair, the slowest Z output | at least 33 MHz | 37.0 MHz | ss_hot | schematic with loads |
| ccii_z_idle, Z output current at zero input against 2 Is | at most 0.333 | 0.22 | ff_hot | schematic with loads |
| zcopy_headroom, PMOS Z copy margin over Vdsat at 200 mV peak | at least 100 mV | 202 mV | ss_cold | core and bias schematics |
| rect_pos_standing, rect_neg_standing (2 Is) | 0.2 to 0.5 uA | 0.27 to 0.36 uA | ss_cold, tt | schematic with loads |
| rect_pos_plus and minus, output at ±5 uA | ±2 % | 0.66 % | ff_hot | schematic with loads |
| rect_neg_plus and minus, output at ±5 uA | ±2 % | 0.82 % | ff_hot | schematic with loads |
| rail_normal_gain, TSTP on VSS and TSTN on VDD | ±8 % | -2.18 % | ss_cold | macro |
| rail_test_reading, INP on VSS and INN on VDD | ±2 % | -0.002 % | ff_hot | macro |
| overload_peak, input peak where the gain error at 1 MHz reaches ±8 % | at least 200 mV | 322 mV | ss_cold | macro |
| model_gain, the model's static gain | ±8 % | -1.25 % | ss_hot | model, fitted at the macro's pins |
| va_agreement, Verilog-A view against the whole circuit, fitted at each corner and with its shipped defaults at tt | ±2 % | 0.18 % | ss_cold | view and macro |
| gain_error_mismatch, mean and 3 sigma of 30 samples | ±8 % | -6.16 % | ss_cold | macro |
| function_mismatch (stretch), the same for the worse half-cycle | ±10 % | -9.82 % | tt | macro |

Each drawn cell is signed off on its own in the same CI run, by `signoff run` on its configuration, with DRC in the kit's deck, LVS and pex passing and one row at every corner on its extraction. The sizes and the extractions come from `make gds pex lef rules antenna wiring` in that run, whose own rule checks find no LU.b or wide-line violation in any of the five cells and whose antenna check finds none on the macro. The splitter nodes of the core carry 5.8 to 6.2 fF of wiring, in the core's extraction and in the macro's alike.

| Cell | Configuration | Row, worst over the corners | Size | Wiring | Well junctions |
|---|---|---|---|---|---|
| mairect | signoff/macro.toml | macro_gain_error, gain error -2.18 % (ss_cold), limit ±8 %; lef passes with 15 pins | 247.7 um x 134.2 um | 2177 fF | 1711 fF in 40 |
| core | signoff/core.toml | core_function, half-cycle error -2.19 % (ss_cold), limit ±10 % | 162.6 um x 129.2 um | 1768 fF | 1547 fF in 30 |
| bias | signoff/bias.toml | bias_ib_copy, IB copy current 10.12 to 10.34 uA (ss_hot, ff_hot), limit 9 to 11 uA | 53.3 um x 33.5 um | 166 fF | 46.1 fF in 1 |
| tgmux | signoff/tgmux.toml | tgmux_ron, 1.47 kOhm (ss_hot), limit 2 kOhm | 20.4 um x 22.0 um | 59.2 fF | 18.1 fF in 1 |
| lshift | signoff/lshift.toml | lshift_delay, 12.70 ns (ss_hot, VDD 3.0 V), limit 20 ns | 18.0 um x 14.1 um | 19.3 fF | 25.1 fF in 2 |

The leaves' layouts are shown below, each written by `make plot`: the core, the bias block, the mux and the level shifter.

![core](doc/core_layout.png)
![bias](doc/bias_layout.png)
![tgmux](doc/tgmux_layout.png)
![lshift](doc/lshift_layout.png)

The two mismatch rows judge mean and 3 sigma of 30 samples at every corner. 300 samples at tt, recorded by `make mismatch` in doc/mismatch.rst (runs made on commit 104c124 in the clone of its CI run), give the spreads below, on the macro's extraction and on the schematic side by side. Each mismatch row keeps more than 1.5 scatters of its 30-sample statistic inside its limit on this record (the datasheet, section 6). On this record the stretch row function_mismatch would miss by 1.23 %, although the 30 draws of the CI run meet it.

| Figure | Netlist | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Outside the limit |
|---|---|---|---|---|---|---|
| gain error | extracted macro | -1.53 % | 1.69 % | -6.61 % | 3.55 % | 0 of 300 outside ±8 % |
| gain error | schematic | -1.46 % | 1.61 % | -6.28 % | 3.36 % | 0 of 300 |
| worse half-cycle error | extracted macro | -2.57 % | 2.89 % | -11.23 % | 6.09 % | 0 of 300 outside ±10 % |
| worse half-cycle error | schematic | -2.54 % | 3.07 % | -11.74 % | 6.65 % | 0 of 300 |
| zero-input output | extracted macro | 1.80 mV | 1.08 mV | -1.43 mV | 5.03 mV | 0 of 300 outside ±12 mV |
| zero-input output | schematic | 1.97 mV | 1.10 mV | -1.33 mV | 5.27 mV | 0 of 300 |

The gain is held under mismatch by a second Z+ output of each conveyor in place of its Z- output, the shared replica follower pair, and the signal path resized with its current to 40 uA of quiescent current in each conveyor output pair. That resize bought little at 20 MHz (3.84 to 3.74 dB on the extracted core at ss_hot, against the CI run of commit ee3d97d), because the drop was set by the followers that drive the output pairs' gates. The bandwidth work that followed, recorded in doc/bandwidth_budget.rst, split the drop into the follower poles, the Z pole and the crossing, and took three attempts: a PMOS cascode on each Z copy at its master's drain voltage (which also removes the Z outputs' current at zero input), the output pair at half its gate area, and the conveyor followers at 1.5 IB. The third is the design drawn here. The 20 MHz drop on the macro fell from 2.81, 2.34, 3.74 and 3.71 dB to 1.06, 0.95, 1.50 and 1.49 dB at tt, ss_cold, ss_hot and ff_hot, for 0.04 mW more at tt and a gain error sigma at tt of 1.69 % against 1.25 % (300 samples on the extraction, the record above against that of commit 373a95b). The row is met at ss_cold, and the rest is the Z pole and the follower poles, which the power row and the gain under mismatch leave no room to move. The record of the first design, doc/mismatch_first_design.rst, was made by `make mismatch JOBS=7 MISMATCH_RECORD=doc/mismatch_first_design.rst` in a checkout of commit 53d45b5 with the Makefile, tools/records.py and tools/rectmeas.py of commit 04a05e0, as its own text says. The spread group by group is recorded by `make mismatch-budget` in doc/mismatch_budget.rst, with the operating point worked by hand.

The block benches at the range crossings that no corner covers are recorded by `make crossings` in doc/crossings.rst. The mismatch, budget and crossings records lie outside CI and name their commands. Every part of the specification is built, and every row but the stretch row bandwidth_20m (met at ss_cold alone) is met, so signoff/pending, which CI prints, holds no row. A stretch row gates nothing, so its miss is printed by signoff and needs no pending row. The planted faults (a rectifier wired to the wrong Z output, a transresistor device that no longer equals its conveyor twin, a sequencer without its break cycle, and a layout slip in the core's configuration) each fail their row in the same run.

When the macro was first drawn (CI run of commit 3c18b05), against the CI run of commit b2352a9, in which the four leaves were extracted one by one with an estimated 10 fF on each route between them, the macro's extraction left every worst value within its last printed digit. The gain error, the 5 MHz drop and linearity moved by 0.00004 %, 0.0002 dB and 0.0003 %, slightly worse, the model's disagreement fell from 0.163 to 0.160 %, and the zero-input row is unchanged (5.61 mV). The extraction keeps each leaf's devices in the order of the leaf's own extraction, so the mismatch draws are those of the four leaves, and the gain under mismatch moved by 0.00004 %.

## 3 Views for integration

An integrator receives the views below. Each is built from source by the command beside it, and the build outputs are never committed.

| View | File | Command |
|---|---|---|
| schematic netlist | ip/mairect.spice with the leaf subcircuits in ip/ | committed source |
| layout | build/gds/mairect.gds | `make gds` |
| abstract | build/lef/mairect.lef (CLASS BLOCK, one PIN per pin on its own metal, every other shape under OBS) | `make lef` |
| extracted netlist | build/pex/mairect.spice (flat, capacitance only, with the well junctions) | `make pex` |
| Verilog-A view | model/mairect.va, module mairect_va, compiled to build/mairect.osdi | `make build/mairect.osdi` |
| Python model | model/mairect.py, fitted at each corner by model/characterise.py | `signoff sim signoff/mairect.toml model --corner CORNER` |
| datasheet | doc/datasheet.rst with the pin table, plots and records | `make records figures` from a finished sign-off run |
| sequencer RTL | rtl/selftest_seq.sv | committed source |
| sequencer routed block | build/flow (ORFS results of selftest_seq) | `make flow` |

The Verilog-A view covers normal mode at the analog pins INP, INN, VCM, OUTP, OUTN, VDD and VSS, with the typical corner's fit as its defaults. An ngspice deck loads it with `pre_osdi build/mairect.osdi` in a .control block ahead of the netlist and instantiates it as `NRECT inp inn vcm outp outn vdd vss mairect_typ` with `.model mairect_typ mairect_va`. At tt its defaults agree with the macro's extraction within 0.06 % on the rectified mean at 1 MHz and 100 mV peak (the datasheet, section 9.1).

## 4 Use

The two commands are:

    make          # the four cells' and the macro's GDS and extraction, the macro's LEF, the Verilog-A view, every bench of the whole circuit and of the conveyor and rectifier blocks, the pin table and the model at the typical corner, and the results table
    make test     # measurement, model, record, extraction and layout-rule tests, the sequencer build, its synthesis check, testbench and reset test, and the Verilog-A view's build

`make` runs up to CORES benches at once (by default every core of the machine) and prints a line as each starts and ends. In the clean clone of commit 104c124, after its CI run had built the cells, it took 205 s on eight cores, of which the longest bench, pins, took 205 s. That commit's list did not yet hold the front_ac and headroom benches, each a few seconds at tt.

The drawn cells, the macro and the views are built from source. The targets below make them and check them.

| Target | Does |
|---|---|
| make gds | build/gds/CELL.gds of core, bias, tgmux and lshift from layout/CELL.py, with the kit's device cells made by its KLayout PCells (layout/pcells.py stops when a cell differs from the size asked), and build/gds/mairect.gds, the macro that layout/mairect.py assembles from them |
| make pex | build/pex/CELL.spice of each cell and of the macro, Magic's capacitance-only netlist plus one junction capacitor per well (layout/extract.py); the macro's is flat, with its devices written leaf by leaf in the instance order of ip/mairect.spice |
| make lef | build/lef/mairect.lef, the macro's abstract, written by Magic from its GDS |
| make rules | the LU.b tie distance and the wide-line spacing of the kit's rules, measured on each cell and on the macro by layout/rules.py |
| make antenna | the kit's antenna deck on the macro, on one thread, its report judged by layout/rules.py |
| make wiring | each splitter node (ZP1, ZP2, ZN1, ZN2) at most 10 fF of wiring in the core's extraction and in the macro's |
| make plot | doc/CELL_layout.png of each cell and doc/macro_layout.png of the macro from their GDS |
| make view | model/mairect.va, the Verilog-A view, rewritten by model/generate_view.py with the model's fit at tt from the records (VIEW_RECORDS, by default doc/records/figures.csv) |
| make records | doc/records/rows.csv and figures.csv from a finished sign-off run (RUN, by default build/signoff/mairect) inside a clean clone, naming its commit |
| make build/mairect.osdi | the Verilog-A view compiled by OpenVAF for any x86-64 host |
| make figures | the datasheet's plots doc/transfer.png, doc/frequency.png and doc/zero_mismatch.png from those records |
| make seq | the sequencer's testbench and reset test in Icarus (tb/run.sh), which print failures and unknown_outputs |
| make mismatch | rect_1m and rect_zero under 300 mismatch samples at tt on the macro's extraction and on the schematic side by side, and selftest under 30, recorded in doc/mismatch.rst with the commit and the uncommitted changes that it ran on (SAMPLES and SELFTEST_SAMPLES set the counts, MISMATCH_RECORD the file) |
| make mismatch-budget | the spread of rect_1m and rect_zero under 30 mismatch samples at tt on the schematic, group by group of devices through mm_ok, recorded in doc/records/budget_LABEL.csv and doc/mismatch_budget.rst (LABEL names the record) |
| make crossings | the block benches at the range crossings that no corner covers, recorded in doc/crossings.rst |
| make flow | the sequencer through the stock ORFS flow to a routed layout in build/flow, with its worst setup and hold slack and the router's violations (flow/run.py) |

CI runs `.ci/run`, which installs what it uses, calls `make test`, builds and checks the four cells and the macro with `make gds pex lef rules antenna wiring`, runs `signoff run` on each configuration in signoff/ and prints the time of each, prints signoff/pending and its own wall time, and fails on SIGNOFF FAIL. On a clean clone of commit 104c124 it took 1267 s on eight cores, of which signoff/mairect.toml took 1068 s, signoff/core.toml 49 s, signoff/macro.toml 29 s and each of the other leaves' configurations 9 to 13 s. `make gmid` rewrites the gm/ID tables in doc/gmid_tt.md, and `make signoff` runs the full sign-off of the whole circuit. The mismatch and crossings records lie outside CI.

## 5 Sign-off

mairect needs the sign-off command `signoff`, which is installed on the design machines and is not part of this repository. `signoff run signoff/mairect.toml` runs every bench at every corner and under mismatch, judges each figure against the locked limits in signoff/mairect.limits.toml and plants the faults of tests/faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

`signoff run signoff/core.toml` signs off the drawn core alone, against signoff/core.limits.toml: DRC in the kit's deck, LVS and extraction through Magic and netgen, the project's own extraction as the simulated netlist, the bench core_1m at every corner, and a planted layout fault that LVS must catch. signoff/bias.toml, signoff/tgmux.toml and signoff/lshift.toml do the same for the other three leaves, each against the locked corners of signoff/corners.limits.toml, with one row on its block alone: the IB copy current (benches/bias.sp), the on-resistance at VCM (benches/tgmux.sp) and the delay at VDD 3.0 and 3.6 V (benches/lshift.sp). `signoff run signoff/macro.toml` signs off the macro mairect the same way, DRC, LVS, pex and its LEF included, with one row at every corner: the rectified-mean gain error at 1 MHz and 100 mV peak on its extraction. signoff/mairect.toml lists the macro alone, so every whole-circuit bench simulates its flat extraction. Every configuration needs build/gds/CELL.gds and build/pex/CELL.spice, which `make gds pex` writes, and signoff/macro.toml also build/lef/mairect.lef, which `make lef` writes.

## 6 Repository

The repository is laid out by what each folder holds.

| Folder | Contents |
|---|---|
| ip | one SPICE subcircuit per block, and the top level mairect.spice |
| rtl | selftest_seq.sv, the self-test sequencer |
| flow | the sequencer's ORFS configuration, SDC, routing tracks and global-routing settings, and the script that runs the flow |
| tb | the sequencer's self-checking testbench, its reset test and the script that runs both |
| benches | ngspice decks of the rows and block benches, with their shared fixture |
| layout | the gdstk scripts of the four drawn cells and of the macro, their shared schematic, PCell and GDS helpers, the picture helper, the own extraction and the rule checks, which also read the kit's antenna report |
| signoff | the configurations of the whole circuit, the macro and each drawn leaf, the copies of the locked limits, and the pending list |
| model | the behavioural model (mairect.py), the Verilog-A view (mairect.va) and its generator, the characterisation script and the decks that it runs at the macro's pins |
| tools | the gm/ID table generator, the bench measurements, the record writer and the datasheet's records and plots |
| tests | tests of the measurements, the model and the records, and the planted faults |
| doc | the datasheet with its plots and records, gm/ID tables, the design review table, the design failure notes, the mismatch and crossings records and the five layout pictures |
| .ci | the CI script |

## 7 References

The design follows A. Monpapassorn, "A fully differential full-wave rectifier using current conveyors" (the parent circuit), and S. Maheshwari, "Active-only current controlled summing/difference amplifiers using CCCIIs" (gain set by a ratio of X-port resistances).
