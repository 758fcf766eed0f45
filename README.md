# pa_driver

pa_driver is a 5 GHz two-way power-combined PA driver for a radio transceiver on IHP SG13G2. One 50 ohm input feeds two identical npn13G2 cascode cells through a shared L-section match. Each cell has its own beta-helper bias mirror with an enable, so path A, path B, both or neither can be selected through the ENA and ENB pins, which a small logic block, pa_ctrl, registers. pa_ctrl also runs a detector test mode that lets a production tester check each path from DET without RF probing. The cells meet in a lumped Wilkinson combiner built as a delta non-inverting coupled coil with a second-harmonic trap and an rppd isolation resistor, and an HBT envelope detector taps the combined output. It runs from a 1.4 to 1.6 V analog supply and a 1.08 to 1.32 V logic supply over -40 to 85 C. doc/datasheet.md is its datasheet.

## 1. Block diagram

The signal path is shown below.

```
                    ENA                          coupled coil (K model, Q 10)
                     |                               +----Lx(a)----+
 RFIN --Lin--+--Cb-[unit_cell A]--out_a--C3a--+------+             |
   50 ohm    |       ^bias_mirror A           |  C2 || Riso        +--common--Cdc-- RFOUT 50 ohm
          Csh        |                        |  (out_a to out_b)  |    |  |
   (L-section)  --Cb-[unit_cell B]--out_b--C3b+------+             |   C1  Lfeed-- VCC
                     ^bias_mirror B                  +----Lx(b)----+        |
                     |                                           detector tap -> detector -> DET
                    ENB            bias_ref (always on) biases both mirrors and the detector

 VCC pad --bond wire-- VCC --[supply_bypass: damped cap_cmim bank]-- gnd
```

The blocks are listed in the next table, one file each under circuits/ and rtl/. pa_core is drawn (layout/pa_core.py) and is simulated as its extracted netlist with capacitance. The inductor models, input_match, bias_ref, the detector and supply_bypass stay schematic. pa_ctrl goes through the kit's stock OpenROAD flow, and its routed netlist runs in ngspice's d_cosim with Icarus. model/pa_driver.va is a Verilog-A model of the RF path.

| block | ports | contents |
|---|---|---|
| pa_driver | rfin rfout det ena enb clk rst_n test step1 step0 sample vcc vddd gnd | the IP: pa_analog, pa_ctrl in d_cosim, and the kit's buffer cells at the logic pins |
| pa_analog | rfin rfout det en_a en_b vcc gnd | analog top |
| pa_ctrl | clk rst_n ena enb test en_a en_b step[1:0] sample | enable register and test sequencer, rtl/pa_ctrl.sv |
| pa_core | in_a in_b out_a out_b common rfout ena enb nbias vcc gnd | drawn core: two unit_cell, two bias_mirror, vcas_divider, combiner |
| unit_cell | in bias vcas out gnd | npn13G2 CE under CB, 14 mA |
| bias_mirror | nbias en bias vcc gnd | beta-helper mirror with NMOS enable switches |
| bias_ref | nbias vcc gnd | always-on reference with start-up and a compensated Vgs/R servo |
| vcas_divider | vcc vcas gnd | cascode base divider |
| combiner | common out_a out_b rfout gnd | C1 halves, C2, C3a, C3b, Cdc, Riso, typed out by design/combiner.py |
| output_inductors | out_a out_b common vcc | coupled coil (k 0.30) and Lfeed (1.5 nH), typed out by design/combiner.py |
| inductors | | coupled coil and inductor models, Q 10 at 5 GHz |
| input_match | rfin in_a in_b gnd | Csh at RFIN, Lin to the cells |
| detector | rf nbias det vcc gnd | tap, CE rectifier with RC hold, emitter follower |
| supply_bypass | vcc gnd | 24 pF of cap_cmim and 48 pF behind rppd damping on the on-chip VCC |

The pins of the IP are listed below. ENA and ENB are inputs of pa_ctrl, which drives the mirrors' enables en_a and en_b one clock after it takes them in, and STEP and SAMPLE are its outputs for the tester.

| pin | direction | level | function |
|---|---|---|---|
| RFIN, RFOUT | RF | 50 ohm, AC coupled | input and combined output |
| DET | analog output | 0.1 to 0.55 V | detector output, falls as the output power rises |
| ENA, ENB | logic inputs of pa_ctrl | VDDD | path enables, registered into en_a and en_b |
| CLK, RST_N, TEST | logic inputs of pa_ctrl | VDDD | 50 MHz clock, asynchronous reset (active low), test mode |
| STEP[1:0], SAMPLE | logic outputs of pa_ctrl | VDDD | test-mode state, and the strobe in the last cycle of each state |
| VCC | supply | 1.4 to 1.6 V | analog blocks |
| VDDD | supply | 1.08 to 1.32 V | pa_ctrl and its pin buffers |
| GND | ground | | common ground |

The core measures 499.5 by 258.7 um. Half of it is drawn and mirrored about the vertical axis, with Riso, C2 and Cdc on the axis and each mirror's reference device beside its own CE pair. Its picture is doc/pa_core_layout.png (layout/render_png.py).

![pa_core layout](doc/pa_core_layout.png)

## 2. Results

The figures below come from one whole `signoff run` of both configurations at commit 5d687c5 (.ci/run on a clean clone). Every transistor figure is simulated on the extracted core (capacitance only) with bias_ref, the detector, supply_bypass, input_match and the inductor models as schematics, and the core-alone isolation row runs in signoff/pa_core.toml. Rows not built yet are listed in signoff/pending and in section 4.

The rows of the specification and the project's own rows are given below at the four corners. Rows marked reported carry no limit.

| row | limit | tt | ss_cold | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|---|
| S21 at 5 GHz, both on (dB) | at least 10 | 22.99 | 22.60 | 21.67 | 24.30 | sparam |
| S21 flatness, 4.5 to 5.5 GHz (dB) | at most 1.0 | 0.14 | 0.18 | 0.22 | 0.18 | sparam |
| output P1dB at 5 GHz (dBm) | at least 5 | 9.23 | 9.02 | 8.16 | 9.82 | p1db |
| isolation, 4.5 to 5.5 GHz (dB) | at least 10 | 11.78 | 10.72 | 10.70 | 11.09 | isolation |
| isolation of the core alone (dB), pa_core configuration | at least 10 | 11.78 | 10.72 | 10.70 | 11.09 | isolation |
| least mu, 0.1 to 20 GHz, each of off, A, B, both | above 1 | 1.0026 | 1.0020 | 1.0025 | 1.0028 | sparam |
| detector slope, least of A, B, both (mV/dB) | at least 10 | 13.90 | 14.01 | 13.41 | 14.06 | detector |
| DC power, both on (mW) | at most 60 | 45.86 |  |  |  | dcpower |
| gain, -20 dBm tone through the whole circuit (dB) | at least 10 | 22.92 | 22.52 | 21.59 | 24.23 | top |
| bias loop phase margin (deg) | at least 45 | 51.8 | 57.9 | 53.6 | 53.2 | bias_loop |
| start-up settling after a 1 us ramp (us) | at most 2 | 0.83 | 0.96 | 0.91 | 0.80 | startup |
| antiphase swing after 6.5 ns, share of the first ns | at most 0.5 | 0.019 | 0.002 | 0.020 | 0.017 | antiphase |
| on-chip VCC impedance, 4.5 to 11 GHz (ohm) | at most 2 | 1.41 | 1.30 | 1.30 | 1.54 | supply |
| on-chip VCC impedance peak, 0.1 to 20 GHz (ohm) | at most 10 | 7.49 | 7.17 | 7.17 | 7.89 | supply |
| S21 peak frequency, both on (GHz) | 4.5 to 5.5 | 4.94 | 4.86 | 4.81 | 5.05 | sparam |
| enable settling, cells 2 % and DET 3 mV (ns) | at most 240 | 154 | 181 | 188 | 124 | enable_settling |
| bias_ref loops, equivalent phase margin (deg) | at least 45 | 74.9 | 74.9 | 74.9 | 74.9 | ref_loops |
| S11, 4.5 to 5.5 GHz (dB), stretch | at most -10 | -14.8 | -14.5 | -13.8 | -14.3 | sparam |
| detector offset, both off (V), reported | none | 0.493 | 0.488 | 0.508 | 0.484 | dcpower |
| CB peak collector voltage at 1.6 V (V), reported | none | 4.02 | 3.86 | 3.66 | 4.36 | p1db |
| least mu, 1 to 20 GHz, all states, reported | none | 1.0290 | 1.0283 | 1.0299 | 1.0270 | sparam |
| S21 at 2.5 GHz, both on (dB), reported | none | 17.98 | 17.84 | 17.00 | 19.02 | sparam |
| VCC ripple at the -20 dBm tone (mV peak to peak), reported | none | 24.4 | 21.4 | 19.1 | 31.3 | top |

The eight fixed-seed mismatch samples at tt give S21 from 22.65 to 23.12 dB, DC power from 41.4 to 47.7 mW, a detector offset from 0.450 to 0.497 V, isolation from 11.79 to 11.86 dB and an antiphase ratio from 0.016 to 0.020. The two cell currents differ by -17.2 to +14.5 % of their mean over the samples (cell_imbalance_mismatch), because each mirror sets its own cell. With no mismatch each cell carries 14.07 mA at tt, 12.40 mA at ss_cold, 13.62 mA at ss_hot and 14.28 mA at ff_cold (dcpower), inside the 11.5 to 16.5 mA that the P1dB budget needs. DET at -2 dBm output is 0.154 V or more at every corner (detector), and the trough VCE at the sweep level nearest compression is 0.216 to 0.383 V for the CE device and 0.090 to 0.126 V for the CB device (p1db), under the stack budget's floors, which signoff/pending keeps open.

signoff/pa_core.toml finds no DRC error and an LVS match for the drawn core, and the project's own script (layout/rules.py) gives 18.92 um as the largest distance from N+ active outside a well to a substrate tie (LU.b, at most 20 um) and 0.085 um as the least margin beside a wide line. Its planted layout fault, the trap capacitor C3b drawn with its plates swapped, fails LVS, and the planted circuit fault, bias_ref without its start-up branch, fails the startup row. HD2, the model's agreement and every logic and flow row are not measured yet, because the model and pa_ctrl are not built.

## 3. Use

The tools below must be on the machine. `signoff` is the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off, and a last line of SIGNOFF OPEN means that every failed item is on the open list in signoff/pending.

| tool | use |
|---|---|
| ngspice 45 with XSPICE and d_cosim | every bench |
| IHP SG13G2 kit under PDK_ROOT | models, standard cells, PCells |
| signoff | sign-off of every configuration in signoff/ |
| KLayout with the kit's PCells | layout/pa_core.py draws the core |
| OpenVAF | compiles the Verilog-A model |
| Icarus Verilog and Yosys | pa_ctrl's testbenches and its image for d_cosim |
| OpenROAD-flow-scripts under FLOW_HOME | pa_ctrl from RTL to a routed netlist |
| Python 3 with numpy, scikit-rf, klayout, pytest and matplotlib | measurement, combiner design, model fit, kit rule script, tests, plots |

The test command is `make test`. It runs the Python tests, draws the core (`make layout`, which writes build/gds/pa_core.gds), takes pa_ctrl through the flow and compiles its routed netlist for d_cosim (`make flow` and `make cosim`, in build/flow and build/cosim), then runs `signoff run` whole on each configuration in signoff/, and prints signoff/pending. .ci/run installs the Python packages and calls it. While designing, one bench runs at one corner with `make sim BENCH=p1db CORNER=tt`, and `make design` prints the combiner table from design/combiner.py. `python3 design/combiner.py --sweep-k` reruns the isolation bench over the coil coupling on the core drawn for each k, and `--write` types out combiner.spice and output_inductors.spice.

Records too long for CI run from make, in build/extra. `make p1db-long` reruns the P1dB sweep at 100 ns a level at ss_cold (doc/notes/p1db-settling.md), `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (doc/notes/crossings.md), and `make model-curves` fits the model at every corner, sweeps it in output power and frequency, and writes model/corners.inc and doc/records/model_curves.md. `make plots` draws the datasheet's curves from a sign-off run.

## 4. Open items

signoff/pending lists every row that is not met yet and every part of the specification that is not built, each with its reason. The model, pa_ctrl with its flow, the test mode, the split of the top into pa_analog and pa_driver, two of the four planted faults and the datasheet are not built yet. Four design items stay open with their figures: the stack budget's trough floors, the collector swing since the output network was centred, the coupling rule's 11 dB floor at k = 0.30, and the detector's headroom at one crossing. Design failures met on the way and their fixes are kept in doc/notes/, and the review findings with the runs that cover them are in doc/design_review.rst.
