# pa_driver

pa_driver is a 5 GHz two-way power-combined PA driver for a radio transceiver on IHP SG13G2. One 50 ohm input feeds two identical npn13G2 cascode cells through a shared L-section match. Each cell has its own beta-helper bias mirror with an enable, so path A, path B, both or neither can be selected through the ENA and ENB pins, which a small logic block, pa_ctrl, registers. pa_ctrl also runs a detector test mode that lets a production tester check each path from DET without RF probing. The cells meet in a lumped Wilkinson combiner built as a delta non-inverting coupled coil with a second-harmonic trap and an rppd isolation resistor, and an HBT envelope detector taps the combined output. It runs from a 1.4 to 1.6 V analog supply and a 1.08 to 1.32 V logic supply over -40 to 85 C. doc/datasheet.md is its datasheet.

## 1. Block diagram

The signal path is shown below.

```
                    en_a                         coupled coil (K model, Q 10)
                     |                               +----Lx(a)----+
 RFIN --Lin--+--Cb-[unit_cell A]--out_a--C3a--+------+             |
   50 ohm    |       ^bias_mirror A           |  C2 || Riso        +--common--Cdc-- RFOUT 50 ohm
          Csh        |                        |  (out_a to out_b)  |    |  |
   (L-section)  --Cb-[unit_cell B]--out_b--C3b+------+             |   C1  Lfeed-- VCC
                     ^bias_mirror B                  +----Lx(b)----+        |
                     |                                           detector tap -> detector -> DET
                    en_b           bias_ref (always on) biases both mirrors and the detector

 ENA, ENB, TEST, CLK, RST_N --> [pa_ctrl] --> en_a, en_b (kit buffers on VDDD), STEP[1:0], SAMPLE
 VCC pad --bond wire-- VCC --[supply_bypass: damped cap_cmim bank]-- gnd
```

The blocks are listed in the next table, one file each under circuits/ and rtl/. pa_core (layout/pa_core.py) and supply_bypass (layout/supply_bypass.py) are drawn and are simulated as their extracted netlists with capacitance. The inductor models, input_match, bias_ref and the detector stay schematic. pa_ctrl goes through the kit's stock OpenROAD flow, and its routed netlist runs in ngspice's d_cosim with Icarus. model/pa_driver.va is a Verilog-A model of the RF path.

| block | ports | contents |
|---|---|---|
| pa_driver | rfin rfout det ena enb clk rst_n test step1 step0 sample vcc vddd gnd | the IP: pa_analog, pa_ctrl in d_cosim, and the kit's buffer cells at the logic pins |
| pa_analog | rfin rfout det en_a en_b vcc gnd | analog top |
| pa_ctrl | clk rst_n ena enb test en_a en_b step[1:0] sample | enable register and test sequencer, rtl/pa_ctrl.sv |
| pa_core | in_a in_b out_a out_b common rfout ena enb nbias vcc gnd | drawn core: two unit_cell, two bias_mirror, vcas_divider, combiner |
| unit_cell | in bias vcas out gnd | npn13G2 CE under CB, 14 mA |
| bias_mirror | nbias en bias vcc gnd | beta-helper mirror with two Qref instances and NMOS enable switches |
| bias_ref | nbias vcc gnd | always-on reference with start-up and a compensated Vgs/R servo |
| vcas_divider | vcc vcas gnd | cascode base divider |
| combiner | common out_a out_b rfout gnd | collector shunts Cpa and Cpb, C1 halves, C2, C3a, C3b, Cdc, Riso, typed out by design/combiner.py |
| output_inductors | out_a out_b common vcc gnd | the drawn core's RF leads, coupled coil (k 0.55), Lfeed (3.0 nH), and an Lcell with its 10 pF block at each collector, typed out by design/combiner.py |
| inductors | | coupled coil and inductor models, Q 10 at 5 GHz |
| input_match | rfin in_a in_b gnd | Csh at RFIN, Lin to the cells |
| detector | rf nbias det vcc gnd | capacitive tap divider, CE rectifier with RC hold and saturation clamp, emitter follower |
| supply_bypass | vcc gnd | drawn: 24 pF of cap_cmim and 48 pF behind rppd damping on the on-chip VCC |

The pins of the IP are listed below. ENA and ENB are inputs of pa_ctrl, which drives the mirrors' enables en_a and en_b one clock after it takes them in, and STEP and SAMPLE are its outputs for the tester.

| pin | direction | level | function |
|---|---|---|---|
| RFIN, RFOUT | RF | 50 ohm, AC coupled | input and combined output |
| DET | analog output | 0.1 to 0.55 V at the four sign-off corners with nominal matching (datasheet, section 4) | detector output, falls as the output power rises |
| ENA, ENB | logic inputs of pa_ctrl | VDDD | path enables, registered into en_a and en_b |
| CLK, RST_N, TEST | logic inputs of pa_ctrl | VDDD | 50 MHz clock, asynchronous reset (active low), test mode |
| STEP[1:0], SAMPLE | logic outputs of pa_ctrl | VDDD | test-mode state, and the strobe in the last cycle of each state |
| VCC | supply | 1.4 to 1.6 V | analog blocks |
| VDDD | supply | 1.08 to 1.32 V | pa_ctrl and its pin buffers |
| GND | ground | | common ground |

Over the whole supply and temperature range, and with mismatch, DET reaches beyond 0.1 to 0.55 V at both ends, as the datasheet's section 2 gives.

The core measures 583.5 by 172.6 um, as `make layout` draws it at aa37764. Half of it is drawn and mirrored about the vertical axis, with Riso, C2 and Cdc on the axis, each mirror's two reference devices beside its own CE pair, and the common bar along the top edge, where the coil, Lfeed and each Lcell land on short TopMetal2 tabs. Every DC strap, via array and pin is sized from the kit's current limits for 16.5 mA a cell raised by 45 % under drive, each mirror's reference devices return to their cell's emitter ground by their own strap, and layout/rules.py solves the drawn metal at DC for the least current-density margin and that strap's offset. design/combiner.py puts the inductance of each drawn lead in the off-core model. supply_bypass measures 298.8 by 226.3 um. The pictures are made by layout/render_png.py (BLOCK=supply_bypass for the bank).

![pa_core layout](doc/pa_core_layout.png)

![supply_bypass layout](doc/supply_bypass_layout.png)

## 2. Results

One whole run of .ci/run on a clean clone at commit aa37764, with an empty HOME, took 29 minutes 15 seconds on 8 cores and 171.2 minutes of CPU, as .ci/run printed them, close to the 180 CPU-minute budget. The same run at commit 3be8ab3, after changes to the documents, the open list and the datasheet's table script, took 29 minutes 27 seconds and 172.7 minutes of CPU, at commit 38c67b6, after documents only, 30 minutes 18 seconds and 178.9 minutes of CPU, and at commit ace7b77, after the kit's limits were gathered in layout/sizing.py and the documents were brought up to date, 29 minutes 27 seconds and 173.5 minutes of CPU, all with the same verdicts on an otherwise idle machine. The margin to the budget is therefore small, and testmode, top, p1db, detector and enable_settling, which take four fifths of it, are the places to cut. It ran 391 Python tests, drew the core and the supply bypass, took pa_ctrl through the flow, and ran the three configurations whole. signoff/pa_core.toml and signoff/supply_bypass.toml ended SIGNOFF PASS. signoff/pa_driver.toml ended SIGNOFF OPEN, because the project's s21_peak row misses at ss_cold and ss_hot and is on the open list; every row of the specification passed. Every transistor figure is simulated on the extracted core and supply bypass (capacitance only) with bias_ref, the detector, input_match and the inductor models as schematics, and with VCC fed from its supply through 1 nH and 0.2 ohm. doc/datasheet.md gives every row at the four corners from that run, and the main figures are summarised below. doc/records/bench_cpu.md gives the run time of each bench.

| row | limit | worst of the four corners | bench |
|---|---|---|---|
| S21 at 5 GHz, both on | at least 10 dB | 15.39 dB (ss_hot) | sparam |
| S21 flatness, 4.5 to 5.5 GHz | at most 1 dB | 0.65 dB (ss_hot) | sparam |
| output P1dB at 5 GHz | at least 5 dBm | 7.91 dBm (ss_cold) | p1db |
| isolation, 4.5 to 5.5 GHz, biased cells on the ports | at least 10 dB | 11.91 dB (ss_hot) | isolation |
| least mu, 0.1 to 20 GHz, every enable state | above 1 | 1.0007 (ss_cold) | sparam |
| least mu, 1 to 20 GHz, every enable state (reported) | | 1.0030 (ss_cold, ss_hot) | sparam |
| detector slope, A, B and both | at least 10 mV/dB | 11.54 mV/dB (ss_hot) | detector |
| DC power, both on, tt | at most 60 mW | 47.82 mW | dcpower |
| gain of the whole IP, -20 dBm tone | at least 10 dB | 15.27 dB (ss_hot) | top |
| test-mode readings out of order | 0 | 0 | testmode |
| model gain against transistor S21 | at most 0.5 dB | 0.070 dB (ss_hot) | model |
| HD2 at 0 dBm output (model), stretch | at most -30 dBc | -65.4 dBc (ss_hot) | model |
| S11, 4.5 to 5.5 GHz, stretch | at most -10 dB | -16.3 dB (ss_hot) | sparam |
| peak VCE of the CB devices at the rugged drive, 1.6 V, tt and ff_cold | at most 3.4 V | 2.24 V (ff_cold) | rugged |
| peak reverse VEB of the rectifier at the rugged drive | at most 0.8 V | 0.28 V (ff_cold) | rugged |
| trough VCE at 5 dBm output, CE and CB | at least 0.30 and 0.35 V | 0.310 V (ss_cold), 0.477 V (ss_hot) | p1db |
| each enabled cell over 8 mismatch samples, tt and ss_cold | 11.5 to 16.5 mA | 12.43 to 15.59 mA | dcpower |
| least current-density margin of the drawn core | at least 1 | 1.25 | rules |
| DC offset of each Qref's ground from its cell's | at most 1 mV | 0.17 mV | rules |
| impedance of the drawn supply bypass at 5 GHz | at most 2 ohm | 1.36 ohm (ff_cold) | bypass_impedance |
| frequency of the largest S21, 1 nH VCC feed (project row, open) | 4.5 to 5.5 GHz | 4.467 GHz (ss_cold, ss_hot) | sparam |

Each collector sees 35.6 to 43.0 ohm at 5 GHz and 13.3 to 17.3 ohm at 10 GHz in even mode, and the peak collector voltage at 1.6 V and the sweep's highest drive is 2.36 to 2.77 V. make rugged-slow gave a peak VCE of 1.94 V and a reverse VEB of 0.10 V at ss_cold and ss_hot on the previous core (doc/records/rugged_slow.md, commit 958ffee). pa_ctrl's self-checking bench counts no failure and its reset test no unknown output, and the routed netlist has no routing violation, with setup and hold slack of 14.912 and 0.609 ns at the slow corner and 15.399 and 0.109 ns at the fast corner (5 % derate). The drawn core and the supply bypass have no DRC error and match their schematics in LVS. The five planted faults are caught: the trap capacitor C3 sized for the fundamental fails the flatness row (6.80 dB at tt in a scratch run at 44b5d48) and takes the model's fitted gain from 16.93 to 4.18 dB at tt (doc/notes/c3-fault-model.md), bias_ref without its start-up branch fails the startup row, C3b drawn with its plates swapped fails LVS, the Qref emitter resistors returned to the mirror's ground bus fail the Qref ground-offset row (3.02 mV), and pa_ctrl with counters that TEST low holds fails the logic bench.

## 3. Use

The tools below must be on the machine. `signoff` is the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off, and a last line of SIGNOFF OPEN means that every failed item is on the open list in signoff/pending.

| tool | use |
|---|---|
| ngspice 45 with XSPICE and d_cosim | every bench |
| IHP SG13G2 kit under PDK_ROOT | models, standard cells, PCells |
| signoff | sign-off of every configuration in signoff/ |
| KLayout with the kit's PCells | layout/pa_core.py and layout/supply_bypass.py draw the blocks |
| OpenVAF | compiles the Verilog-A model |
| Icarus Verilog and Yosys | pa_ctrl's testbenches and its image for d_cosim |
| OpenROAD-flow-scripts under FLOW_HOME | pa_ctrl from RTL to a routed netlist |
| Python 3 with numpy, scipy, scikit-rf, klayout, pytest and matplotlib | measurement, combiner design, model fit, kit rule script and DC solve of the drawn metal, tests, plots |

The test command is `make test`. It runs the Python tests, draws the core and the supply bypass (`make layout`, which writes build/gds/pa_core.gds with its DC sidecar pa_core.dc.json, and build/gds/supply_bypass.gds), checks that the drawn leads are the modelled ones, takes pa_ctrl through the flow and compiles its routed netlist for d_cosim (`make flow` and `make cosim`, in build/flow and build/cosim), then runs `signoff run` whole on each configuration in signoff/, and prints signoff/pending. .ci/run installs the Python packages and calls it. While designing, one bench runs at one corner with `make sim BENCH=p1db CORNER=tt`, and `make design` prints the combiner table from design/combiner.py. `python3 design/combiner.py --sweep-k` reruns the isolation bench over the coil coupling on the core drawn for each k, and `--write` types out combiner.spice and output_inductors.spice.

Records too long for CI run from make, in build/extra. `make p1db-long` reruns the P1dB sweep at 100 ns a level at ss_cold (doc/notes/p1db-settling.md), `make crossings` runs every short bench at the crossings of the specification's ranges (doc/notes/crossings.md), `make rugged-slow` runs the rugged bench at ss_cold and ss_hot with VCC at 1.6 V and writes doc/records/rugged_slow.md, and `make model-curves` fits the model at every corner, sweeps it in output power and frequency, and writes model/corners.inc and doc/records/model_curves.md. `make plots` draws the datasheet's curves from a sign-off run.

## 4. Open items

signoff/pending lists every item that is open, each with its reason. No row of the specification is missed and every part of it is built. One project row is open: at the slow corners the gain's highest point lies at 4.467 GHz, just under the 4.5 GHz floor of the s21_peak row, because the 40 ohm load line leaves the gain flat from about 4.3 to 6.5 GHz, and pa_driver therefore ends SIGNOFF OPEN. With a VCC feed stiffer than the benches' 1 nH and 0.2 ohm, the largest S21 lies below the band, higher than S21 at 5 GHz, at every corner. Budget items stay open with their figures: the least 2 dB step of DET is 23.1 mV against a 25 mV aim, DET at -2 dBm output is 0.141 V at ff_cold against 0.15 V, the rugged drive lies 2.5 to 3.7 dB past the input P1dB rather than 6 dB, the Lcell resonators' DC blocks are not drawn, and bias_ref's new weighting puts the cells outside their window at two crossings of the ranges (17.55 and 11.31 mA on the schematic). With the core's wiring resistance extracted the cells carry 12.55 and 11.85 mA at tt against 14.0 mA, because that extraction joins each wide device terminal at one point; with those links relieved they carry 13.82 and 13.66 mA (doc/notes/rc-review-point-terminals.md). Two items are the sign-off tool's, each with the project's own check in its place. Design failures met on the way and their fixes are kept in doc/notes/, and the review findings with the runs that cover them are in doc/design_review.rst.
