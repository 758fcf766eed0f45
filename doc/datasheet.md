# pa_driver datasheet

pa_driver is a 5 GHz two-way power-combined PA driver for a radio transceiver on IHP SG13G2. One 50 ohm input feeds two identical npn13G2 cascode cells through a shared L-section match. Each cell has its own beta-helper bias mirror with an enable, so path A, path B, both paths or neither can be selected. The cells meet in a lumped Wilkinson combiner built as a delta non-inverting coupled coil, with a parallel LC second-harmonic trap in each branch and a 100 ohm rppd isolation resistor between the cell-side ports. An HBT envelope detector taps the combined output, and a small logic block, pa_ctrl, registers the enables and steps the paths in a test mode, so a production tester can check each path from DET without RF probing. The IP runs from a 1.4 to 1.6 V analog supply (VCC) and a 1.08 to 1.32 V logic supply (VDDD) over -40 to 85 C.

## 1. Design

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

Each cell is a common-emitter npn13G2 under a common-base npn13G2 at about 14 mA, with rppd emitter degeneration and a cap_cmim bypass on the common-base node. The combiner follows the even- and odd-mode design equations of the lumped Wilkinson combiner built from one delta non-inverting coupled coil with a second-harmonic trap (the 5 GHz conference paper on that combiner in 28 nm bulk CMOS, sections II and III). Each branch of the coil carries Lx + M = 3L/4 and is resonated at 10 GHz by C3, so the branch is L at 5 GHz and a trap at the second harmonic. C2 between the cell-side ports holds CB plus the capacitance that resonates the coil's shunt inductance. Each branch and the shunt at the common node form an L-match that brings the branch's share of the 50 ohm output down to 50 ohm at the cell, with a 3.0 nH Lfeed absorbed in C1. Each collector also carries a 1.16 pF cap_cmim shunt in the core, resonated at 5 GHz by its own 0.89 nH inductor (Lcell) through a 10 pF DC block, so each collector sees 35.6 to 43.0 ohm at 5 GHz and 13.3 to 17.3 ohm at 10 GHz in even mode (sparam at the four corners, whole sign-off run at commit aa37764). That load line holds the collector swing inside the npn13G2's BVCBO at 1.6 V into a 2:1 VSWR and keeps the second harmonic off the collector, at about 6 dB of gain. design/combiner.py computes every value for a coupling of k = 0.55, the largest that keeps 11 dB of isolation at the worst corner (isolation bench swept over k at commit 345ddcd, design/coupling_sweep.csv), and types out the combiner and inductor netlists. The detector taps RFOUT through a capacitive divider that puts 0.48 of the output on a degenerated common-emitter rectifier, whose reverse base-emitter voltage then stays under 0.8 V at full drive. An RC hold of 5 to 11 ns (stand-alone detector deck at 91695de, doc/notes/detector-tap-divider.md) and an emitter follower follow it, so DET falls as the output power rises, and a follower clamp keeps the rectifier out of deep saturation beyond the detector's range. bias_ref is a constant-gm reference with its own start-up branch and sets every bias current of the IP through one NMOS gate voltage.

The blocks are listed in the next table. pa_core is drawn with the kit's PCells and simulated as its extracted netlist, and the coil, Lin, Lfeed and the two Lcell are lumped inductor models with a Q of 10 at 5 GHz outside the drawn core. The two 10 pF blocks of the Lcell resonators sit beside their models and are not drawn yet.

| block | file | contents |
|---|---|---|
| pa_driver | circuits/pa_driver.spice | the IP: pa_analog, pa_ctrl and the kit's buffer cells at the logic pins |
| pa_analog | circuits/pa_analog.spice | analog top: input_match, pa_core, inductor models, bias_ref, detector, supply_bypass |
| pa_core | circuits/pa_core.spice, layout/pa_core.py | drawn core: two unit cells, two bias mirrors, the cascode divider, the combiner capacitors and Riso |
| pa_ctrl | rtl/pa_ctrl.sv | enable register and test sequencer |
| model | model/pa_driver.va | Verilog-A model of the RF path |

## 2. Pins

The pins of the IP are listed below. Logic levels are CMOS levels of VDDD.

| pin | direction | level | function |
|---|---|---|---|
| RFIN | RF input | 50 ohm, AC coupled | input |
| RFOUT | RF output | 50 ohm, AC coupled | combined output |
| DET | analog output | 0.1 to 0.55 V at the four corners of section 4 with nominal matching | detector output, falls as the output power rises |
| ENA | logic input of pa_ctrl | VDDD | path A enable, registered into en_a |
| ENB | logic input of pa_ctrl | VDDD | path B enable, registered into en_b |
| CLK | logic input of pa_ctrl | VDDD | 50 MHz clock |
| RST_N | logic input of pa_ctrl | VDDD | asynchronous reset, active low, turns both paths off |
| TEST | logic input of pa_ctrl | VDDD | test mode, steps the paths while high |
| STEP[1:0] | logic output of pa_ctrl | VDDD | test-mode state |
| SAMPLE | logic output of pa_ctrl | VDDD | high in the last clock cycle of each test-mode state |
| VCC | supply | 1.4 to 1.6 V | analog blocks |
| VDDD | supply | 1.08 to 1.32 V | pa_ctrl and its pin buffers |
| GND | ground | | common ground |

Over the whole supply and temperature range, and with mismatch, DET reaches beyond 0.1 to 0.55 V. Its off reading lies above 0.55 V at 1.6 V with slow transistors at -40 C or 85 C and with typical transistors at -40 C, and in mismatch samples at tt (section 4). Its reading at -2 dBm output lies under 0.1 V with fast transistors and best-case passives at 85 C and 1.4 V.

## 3. Enable states

ENA and ENB are taken in at the rising edge of CLK and drive the mirrors' enables en_a and en_b from that edge, so CLK must run for an enable change to act. A low enable stops every current of its mirror, and the cell it biases is then off. The states and their figures at tt are listed below (sparam bench for the currents and S-parameters, dcpower bench for the off-state currents and power, whole sign-off run at commit aa37764).

| ENA | ENB | state | cell A current | cell B current | S21 at 5 GHz | S11 at 5 GHz |
|---|---|---|---|---|---|---|
| 0 | 0 | off | 0.16 uA | 0.16 uA | -38.4 dB | -38.2 dB |
| 1 | 0 | A | 13.96 mA | 0.05 mA | 11.13 dB | -24.0 dB |
| 0 | 1 | B | 0.05 mA | 13.96 mA | 11.11 dB | -24.0 dB |
| 1 | 1 | both | 14.00 mA | 14.00 mA | 17.03 dB | -18.8 dB |

With both paths off the IP draws 0.75 mW from VCC at tt, most of it in bias_ref and the detector, which stay on. With one path on, half the power of the lone cell is lost in the isolation resistor, so the gain in state A or B is about 6 dB under that of both paths. Every enable change settles the cell currents within 2 % and DET within 3 mV in less than 240 ns at every corner (enable_settling bench, section 4).

## 4. Electrical characteristics

The limits are those of the specification, with the project's own rows for the supply, the loops, the settling and the antiphase mode. Stretch and reported rows gate nothing. Every transistor figure comes from ngspice with the kit's models at the named corner: tt is 1.5 V and 27 C, ss_cold 1.4 V and -40 C, ss_hot 1.4 V and 85 C, and ff_cold 1.6 V and -40 C, with the passives at their worst case on the slow corners and their best case on the fast one. VDDD is 1.2, 1.08, 1.08 and 1.32 V. VCC is fed from its supply through 1 nH and 0.2 ohm, as through a bond wire. The S21 peak frequencies below are taken with that feed. With a stiffer VCC feed the largest S21 lies below the band, higher than S21 at 5 GHz, at every corner. The peak collector voltages are taken at 1.6 V at each corner.

<!-- tables.py: start -->
The table below gives every row at the four corners from the whole sign-off run at commit aa37764. Extracted means the drawn core and supply_bypass as extracted, with capacitance, and bias_ref, the detector, input_match and the inductor models as schematics.

| row | limit | tt | ss_cold | ss_hot | ff_cold | from | bench |
|---|---|---|---|---|---|---|---|
| S21 at 5 GHz, both paths on (dB) | at least 10 | 17.03 | 16.49 | 15.39 | 18.61 | extracted | sparam |
| S21 flatness, 4.5 to 5.5 GHz (dB) | at most 1.0 | 0.49 | 0.62 | 0.65 | 0.64 | extracted | sparam |
| S21 peak frequency, both paths on, 1 nH VCC feed (GHz) | 4.5 to 5.5 | 4.70 | 4.47 | 4.47 | 4.97 | extracted | sparam |
| S11, 4.5 to 5.5 GHz (dB), stretch | at most -10 | -17.9 | -17.3 | -16.3 | -18.1 | extracted | sparam |
| output P1dB at 5 GHz (dBm) | at least 5 | 9.94 | 7.91 | 8.04 | 10.89 | extracted | p1db |
| isolation of the cell-side ports with the biased cells on them, 4.5 to 5.5 GHz (dB) | at least 10 | 13.44 | 11.94 | 11.91 | 14.86 | extracted | isolation |
| least mu, 0.1 to 20 GHz, both off | above 1 | 1.0009 | 1.0007 | 1.0009 | 1.0009 | extracted | sparam |
| least mu, 0.1 to 20 GHz, path A | above 1 | 1.0008 | 1.0007 | 1.0009 | 1.0008 | extracted | sparam |
| least mu, 0.1 to 20 GHz, path B | above 1 | 1.0008 | 1.0007 | 1.0009 | 1.0008 | extracted | sparam |
| least mu, 0.1 to 20 GHz, both paths | above 1 | 1.0008 | 1.0007 | 1.0009 | 1.0008 | extracted | sparam |
| least mu, 1 to 20 GHz, both paths | reported | 1.0031 | 1.0030 | 1.0030 | 1.0032 | extracted | sparam |
| collector load at 5 GHz, real part (ohm) | reported | 39.4 | 35.6 | 35.6 | 43.0 | extracted | sparam |
| collector load at 10 GHz, magnitude (ohm) | reported | 15.0 | 13.3 | 13.3 | 17.3 | extracted | sparam |
| trough VCE of the CE device at 5 dBm output (V) | at least 0.30 | 0.477 | 0.310 | 0.393 | 0.549 | extracted | p1db |
| trough VCE of the CB device at 5 dBm output (V) | at least 0.35 | 0.483 | 0.562 | 0.477 | 0.497 | extracted | p1db |
| second harmonic at the collector, 5 dBm out (dBc) | reported | -31.9 | -33.8 | -31.3 | -34.3 | extracted | p1db |
| detector slope, -12 to -2 dBm, path A (mV/dB) | at least 10 | 12.96 | 11.84 | 11.55 | 13.91 | extracted | detector |
| detector slope, -12 to -2 dBm, path B (mV/dB) | at least 10 | 12.96 | 11.84 | 11.55 | 13.90 | extracted | detector |
| detector slope, -12 to -2 dBm, both paths (mV/dB) | at least 10 | 12.95 | 11.82 | 11.54 | 13.90 | extracted | detector |
| least 2 dB step of DET, both paths (mV) | reported | 25.9 | 23.6 | 23.1 | 27.8 | extracted | detector |
| quiescent drop on the rectifier's load (V) | reported | 0.236 | 0.083 | 0.200 | 0.291 | extracted | detector |
| DET with both paths off, untrimmed (V) | reported | 0.537 | 0.510 | 0.540 | 0.508 | extracted | dcpower |
| VCC power, both paths on, no RF (mW) | at most 60 | 47.82 |  |  |  | extracted | dcpower |
| gain of the whole IP, -20 dBm tone (dB) | at least 10 | 16.92 | 16.38 | 15.27 | 18.52 | extracted | top |
| test-mode readings out of order | at most 0 | 0 | 0 | 0 | 0 | extracted | testmode |
| model gain against transistor S21 at 5 GHz (dB) | at most 0.5 | 0.066 | 0.066 | 0.070 | 0.048 | model | model |
| HD2 at 0 dBm output (dBc), stretch | at most -30 | -73.0 | -67.3 | -65.4 | -69.7 | model | model |
| beta-helper loop phase margin (deg) | at least 45 | 58.1 | 66.0 | 60.4 | 60.1 | extracted | bias_loop |
| bias_ref loops, least phase margin (deg) | at least 45 | 84.2 | 85.6 | 85.3 | 82.8 | extracted | ref_loops |
| bias_ref constant-gm loop, largest loop gain (dB) | at most -6 | -7.53 | -7.29 | -7.66 | -7.27 | extracted | ref_loops |
| cells inside 11.5 to 16.5 mA, both on | at least 2 | 2 | 2 | 2 | 2 | extracted | dcpower |
| start-up settling after a 1 us supply ramp (us) | at most 2 | 0.85 | 1.00 | 0.93 | 0.78 | extracted | startup |
| enable settling, cells 2 % and DET 3 mV (ns) | at most 240 | 140 | 153 | 154 | 132 | extracted | enable_settling |
| antiphase swing 6.5 ns after the kick, share | at most 0.5 | 0.012 | 0.002 | 0.009 | 0.002 | extracted | antiphase |
| on-chip VCC impedance, 4.5 to 11 GHz (ohm) | at most 2 | 1.37 | 1.27 | 1.27 | 1.49 | extracted | supply |
| on-chip VCC impedance peak, 0.1 to 20 GHz (ohm) | at most 10 | 6.79 | 6.69 | 6.65 | 7.07 | extracted | supply |
| CB peak collector voltage at 1.6 V, cell A (V) | reported | 2.55 | 2.43 | 2.36 | 2.77 | extracted | p1db |
| CB peak collector voltage at 1.6 V, cell B (V) | reported | 2.54 | 2.43 | 2.36 | 2.77 | extracted | p1db |
| CB peak VCE at the rugged drive, 1.6 V, cell A (V) | at most 3.4 | 2.03 |  |  | 2.24 | extracted | rugged |
| CB peak VCE at the rugged drive, 1.6 V, cell B (V) | at most 3.4 | 2.03 |  |  | 2.24 | extracted | rugged |
| rectifier reverse VEB at the rugged drive, 1.6 V (V) | at most 0.8 | 0.19 |  |  | 0.28 | extracted | rugged |

The eight fixed-seed mismatch samples at tt span the ranges below.

| figure | least | largest |
|---|---|---|
| S21 at 5 GHz (dB) | 16.68 | 17.57 |
| VCC power, both on (mW) | 44.6 | 52.7 |
| DET offset (V) | 0.541 | 0.582 |
| isolation (dB) | 13.40 | 13.46 |
| antiphase swing share | 0.011 | 0.013 |
| cell A less cell B current (%) | -4.9 | 10.2 |

The logic rows run once, without transistor corners.

| row | limit | value | from |
|---|---|---|---|
| failed checks of the self-checking bench | at most 0 | 0 | RTL, Icarus |
| outputs unknown after reset | at most 0 | 0 | RTL, Icarus |
| routing violations | at most 0 | 0 | routed netlist |
| setup slack, slow corner (ns) | at least 0 | 14.912 | routed netlist |
| hold slack, slow corner (ns) | at least 0 | 0.609 | routed netlist |
| setup slack, fast corner (ns) | at least 0 | 15.399 | routed netlist |
| hold slack, fast corner (ns) | at least 0 | 0.109 | routed netlist |
<!-- tables.py: end -->

The main curves at tt are shown below. Each plot names its bench and corner in its title, and `make plots` draws them with doc/plots.py from the run folders of the whole sign-off run at commit aa37764.

![S21 and S11 in the four enable states](sparam_tt.png)

![Output power and gain against input power, both paths on](p1db_tt.png)

![DET against output power in states A, B and both](detector_tt.png)

## 5. Test mode

With TEST high, pa_ctrl steps the paths through off, A, B and both, and repeats. Each state lasts 16 clock cycles (320 ns at 50 MHz), and SAMPLE is high in its last cycle, when the cells and DET have settled. STEP[1:0] gives the state as 0 for off, 1 for A, 2 for B and 3 for both. TEST passes a two-register synchroniser, and TEST low clears the step and dwell counters, so every test starts with a full off state. Outside the test mode STEP is 0 and SAMPLE stays low.

### 5.1 Tester procedure

The tester checks each path from DET alone, with RFOUT terminated in 50 ohm. DET falls as the output power rises, so a working path reads under the off state, and both paths together read under either path alone. The detector has no trim, and its off-state reading (its offset) is subtracted from every other reading. The tester's DET input must take readings above 0.55 V, because the off reading can lie there (section 2).

1. Apply VCC and VDDD, hold RST_N low, then release it with CLK running at 50 MHz. ENA and ENB may take any level, because the test mode overrides them.
2. Drive RFIN from a 50 ohm source with a 5 GHz tone at the level that gives -3 dBm at RFOUT with both paths on. This is about -20 dBm available at tt, where S21 is 17.03 dB (sparam bench, commit aa37764), and one path alone then gives about -9 dBm, because a lone cell loses half its power in the isolation resistor. Both levels lie inside the detector's -12 to -2 dBm range.
3. Raise TEST. After the two-register synchroniser, pa_ctrl enters the off state with STEP at 0, and steps through A, B and both, 320 ns each.
4. Read DET while SAMPLE is high in each state, and note the state from STEP. SAMPLE comes 300 ns after each enable change, and every enable change settles within 240 ns at every corner.
5. Subtract the off reading from the readings of A, B and both, and apply the limits of the table below.
6. Lower TEST. The counters clear, and en_a and en_b follow ENA and ENB again, from the third rising edge of CLK after TEST falls (40 to 60 ns at 50 MHz).

The pass limits of each state are given below, with the readings of the testmode bench at tt (commit aa37764). The 25 mV margin is the least fall that the detector must give in one 2 dB step.

| state | STEP | pass limit | DET at tt | less the off reading |
|---|---|---|---|---|
| off | 0 | reference (offset, reported) | 0.5375 V | |
| A | 1 | at least 25 mV under the off reading | 0.4487 V | -88.8 mV |
| B | 2 | at least 25 mV under the off reading | 0.4490 V | -88.5 mV |
| both | 3 | at least 25 mV under the lower of A and B | 0.2308 V | -306.7 mV |

Over the four corners, A and B read 81.0 to 96.3 mV under the off reading and both 280.8 to 306.7 mV under it, in the same run.

A path that does not amplify leaves its state at the off reading and fails its own limit, and the both state then reads as the other path alone and fails its limit as well. The testmode bench runs this procedure on the whole circuit at every corner, with pa_ctrl as its routed netlist, and counts the states that break the order (order_errors).

## 6. Model

model/pa_driver.va is an OpenVAF Verilog-A model of the RF path between RFIN and RFOUT, for system runs that are too long for the transistors. It has a 50 ohm input and output, a gain with its phase at 5 GHz, a band-pass resonator, a Rapp compression law set by the output P1dB, and a second-order term set by HD2. Its parameters are listed below.

| parameter | meaning |
|---|---|
| gain_db, phase_deg | transducer gain and phase at f_ref (5 GHz) |
| f0, q | centre and quality factor of the band-pass resonator |
| op1db_dbm, smoothness | output P1dB and the Rapp law's knee |
| hd2_dbc | second harmonic at 0 dBm output |
| z0 | port impedance |

The model bench (`signoff sim signoff/pa_driver.toml model --corner tt`) runs the transistors on the extracted core at the corner, an AC sweep and a short power sweep at 5 GHz, fits the parameters, compiles the model with openvaf and simulates it. Its gain, taken from the small-signal part of its transient, agrees with the transistors' AC S21 within the figure given in section 4. `make model-curves` writes a parameter set for each corner to model/corners.inc, and records the model's sweeps of output power and frequency in doc/records/model_curves.md. In the run of `make model-curves` at c493bbf (the circuits of 958ffee), the model follows the transistors within 0.11 dB of output power over the whole power sweep at every corner, and within 0.1 dB of gain at 5 GHz. Its single resonator is narrower than the transistors' flat band, so its gain lies up to 1.9 dB under theirs at the band edges of 4.5 and 5.5 GHz and further off outside the band, and near compression its HD2 lies up to 8.1 dB under that of the transistors. It must therefore be used for tones near 5 GHz and away from compression.

To use it, compile it with `openvaf model/pa_driver.va`, load the result with `pre_osdi` in ngspice, include model/corners.inc, and place an N-device between RFIN, RFOUT and ground with the model card of the corner.

## 7. Layout

The core measures 583.5 by 172.6 um, as `make layout` draws it at commit aa37764. Half of it is drawn with klayout.db and the kit's PCells and mirrored about the vertical axis, with Riso, C2 and Cdc on the axis, and each mirror's two reference devices beside its own common-emitter pair, so they share temperature. The common bar is the core's top edge, and the coil's ends, the coil's common end with Lfeed, and each Lcell land on TopMetal2 tabs there.

Only capacitance is extracted, so the wiring is drawn so that its resistance does not move the circuit, and what remains is computed. Every DC strap, contact, via array and pin is sized from the kit's current limits (process specification, section 2.15) for 16.5 mA a cell raised by 45 %, over the largest rise of the mean collector current under drive that the p1db bench prints. The gnd and vcc pins are TopMetal2 straps at the core's edges. Each mirror's reference emitter resistors return by their own strap to their cell's emitter ground, so no cell current flows between the two grounds. layout/rules.py solves the drawn metal at DC with the currents of that basis and gives the figures below. design/combiner.py computes the inductance of each drawn RF lead as a straight bar and puts it in series in the off-core model (19.1 pH before each coil end, 18.0 pH before each Lcell, 0.5 pH at the common end, as design/combiner.py types them at aa37764), and takes it out of the coil, Lcell and C1.

The figures of the drawn core are listed below, from signoff/pa_core.toml in the whole sign-off run at commit aa37764.

| figure | value | limit |
|---|---|---|
| DRC errors, LVS | 0, match | 0, match |
| largest distance from N+ active outside a well to a substrate tie (LU.b) | 18.72 um | at most 20 um |
| least margin beside a wide line | 0.000 um | at least 0 |
| least current-density margin (TopVia2 over the CB collectors) | 1.25 | at least 1 |
| DC offset between each mirror's reference ground and its cell's emitter ground | 0.17 mV | at most 1 mV |

supply_bypass measures 298.8 by 226.3 um. Its 12 cap_cmim plates stand in three rows, each damped plate with its own rppd in the channel above it, and its gnd and vcc pins are 10 um TopMetal2 straps on its two sides. signoff/supply_bypass.toml judges its DRC and LVS and holds the impedance of the extracted bank at 5 GHz at or under 2 ohm.

![pa_core layout](pa_core_layout.png)

![supply_bypass layout](supply_bypass_layout.png)

## 8. Open items

The items below stay open, each with its figure, and signoff/pending lists them with their reasons. One of them, the frequency of the gain peak, is a project row that the slow corners miss. None is a row of the specification.

| item | figure | state |
|---|---|---|
| frequency of the largest S21, 0.1 to 20 GHz, VCC through 1 nH and 0.2 ohm | 4.467 GHz at ss_cold and ss_hot | the gain is flat within about 0.8 dB from 4.3 to 6.5 GHz, and at the slow corners its top lies just under the band, while the flatness row holds (doc/notes/gain-peak-at-band-edge.md). With a stiffer VCC feed the largest S21 lies below the band, higher than S21 at 5 GHz, at every corner |
| least 2 dB step of DET | 23.1 mV at ss_hot, 23.6 mV at ss_cold (aa37764) | under the detector budget's 25 mV, with the slope rows held at 11.5 mV/dB or more |
| DET at -2 dBm output | 0.141 V at ff_cold (aa37764). At the crossings of ff transistors at 85 C and 1.4 V, 0.119 V with wcs passives and 0.094 V with bcs passives on the previous core (fdc5750), and lower than 0.094 V with bcs passives on the present core | under the 0.15 V of the detector budget, and at the bcs crossing under 0.1 V, the low end of DET's range at the four corners (section 2) |
| cell current at the crossings of ss transistors with bcs passives, -40 C and 1.6 V, and of ff transistors with wcs passives, 85 C and 1.4 V | 17.55 mA and 11.31 mA with no RF (dcpower on the schematic at b187e46) | outside the 11.5 to 16.5 mA window, because bias_ref is now weighted for 13.5 mA at ss_cold and rppd alone spreads 1.22 from bcs to wcs |
| rugged drive past the input P1dB | 3.0 dB at tt and 3.7 dB at ff_cold (aa37764), 2.5 dB at ss_hot (958ffee) | the rugged drive of -3 dBm available was meant to lie 6 dB past the input P1dB, and the 40 ohm load line costs about 6 dB of gain |
| DC blocks of the Lcell resonators | 2 x 10 pF | cap_cmim beside the inductor models, not drawn and simulated without wire loads |
| cells with the core's wiring resistance extracted | 12.55 and 11.85 mA at tt, 13.82 and 13.66 mA with the extraction's point terminals relieved | the resistance extraction (a scratch run with parasitics rc at aa37764) joins each wide device terminal at one point; without that, the drawn wiring costs 1.3 and 2.4 % of cell current, and mu stays at 1.0009 or more (doc/notes/rc-review-point-terminals.md) |
| pa_ctrl's layout density | 15 density rules | KLayout's minimal deck on the flow's GDS reports only the density rules of active, poly, Metal1 to Metal5 and TopMetal, which a block of 1185 um2 in a 140 um die cannot meet without fill; the flow_drc row counts routing violations only |

The model's limits are given in section 6. The drawn core and supply_bypass are the drawn analog layouts, and bias_ref and the detector are simulated as schematics. The CB devices swing to about 2.3 V of VCE at the rugged drive, past the 1.6 V up to which the npn13G2 model is fitted, although well inside BVCBO.
