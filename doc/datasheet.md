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

Each cell is a common-emitter npn13G2 under a common-base npn13G2 at about 14 mA, with rppd emitter degeneration and a cap_cmim bypass on the common-base node. The combiner follows the even- and odd-mode equations of the lumped Wilkinson: the coil's branches carry Lx + M = 3L/4, each resonated at 10 GHz by C3 so that the branch is L at 5 GHz and a trap at the second harmonic, and C2 between the cell-side ports holds CB plus the capacitance that resonates the coil's shunt inductance. design/combiner.py computes every value for a coupling of k = 0.30 and types out the combiner and coil netlists. The detector is a degenerated common-emitter rectifier with an RC hold under 40 ns and an emitter follower, so DET falls as the output power rises. bias_ref is a constant-gm reference with its own start-up branch and sets every bias current of the IP through one NMOS gate voltage.

The blocks are listed in the next table. pa_core is drawn with the kit's PCells and simulated as its extracted netlist, and the coil, Lin and Lfeed are lumped inductor models with a Q of 10 at 5 GHz outside the drawn core.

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
| DET | analog output | 0.1 to 0.55 V | detector output, falls as the output power rises |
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

## 3. Enable states

ENA and ENB are taken in at the rising edge of CLK and drive the mirrors' enables en_a and en_b one clock later, so CLK must run for an enable change to act. A low enable stops every current of its mirror, and the cell it biases is then off. The states and their figures at tt are listed below (detector bench for the gains, sparam bench for the cell currents, commit COMMIT).

| ENA | ENB | state | cell currents | transducer gain at 5 GHz |
|---|---|---|---|---|
| 0 | 0 | off | both off | STATE_OFF |
| 1 | 0 | A | A on | STATE_A |
| 0 | 1 | B | B on | STATE_B |
| 1 | 1 | both | both on | STATE_BOTH |

With one path on, half the power of the lone cell is lost in the isolation resistor, so the gain in state A or B is about 6 dB under that of both paths. Every enable change settles the cell currents within 2 % and DET within 3 mV in less than 240 ns at every corner (enable_settling bench, section 4).

## 4. Electrical characteristics

The limits are those of the specification, with the project's own rows for the supply, the loops, the settling and the antiphase mode. Stretch and reported rows gate nothing. Every transistor figure comes from ngspice with the kit's models at the named corner: tt is 1.5 V and 27 C, ss_cold 1.4 V and -40 C, ss_hot 1.4 V and 85 C, and ff_cold 1.6 V and -40 C, with the passives at their worst case on the slow corners and their best case on the fast one. VDDD is 1.2, 1.08, 1.08 and 1.32 V. The peak collector voltages are taken at 1.6 V at each corner.

<!-- tables.py: start -->
<!-- tables.py: end -->

The main curves at tt are shown below. Each plot names the bench and corner in its title and is drawn by doc/plots.py from the runs named in section 4.

PLOTS

## 5. Test mode

With TEST high, pa_ctrl steps the paths through off, A, B and both, and repeats. Each state lasts 16 clock cycles (320 ns at 50 MHz), and SAMPLE is high in its last cycle, when the cells and DET have settled. STEP[1:0] gives the state as 0 for off, 1 for A, 2 for B and 3 for both. TEST passes a two-register synchroniser, and TEST low clears the step and dwell counters, so every test starts with a full off state. Outside the test mode STEP is 0 and SAMPLE stays low.

### 5.1 Tester procedure

The tester checks each path from DET alone, with RFOUT terminated in 50 ohm. DET falls as the output power rises, so a working path reads under the off state, and both paths together read under either path alone. The detector has no trim, and its off-state reading (its offset) is subtracted from every other reading.

1. Apply VCC and VDDD, hold RST_N low, then release it with CLK running at 50 MHz. ENA and ENB may take any level, because the test mode overrides them.
2. Drive RFIN from a 50 ohm source with a 5 GHz tone at the level that gives -3 dBm at RFOUT with both paths on. This is about -26 dBm available at tt, and one path alone then gives about -9 dBm, because a lone cell loses half its power in the isolation resistor. Both levels lie inside the detector's -12 to -2 dBm range.
3. Raise TEST. After the two-register synchroniser, pa_ctrl enters the off state with STEP at 0, and steps through A, B and both, 320 ns each.
4. Read DET while SAMPLE is high in each state, and note the state from STEP. SAMPLE comes 300 ns after each enable change, and every enable change settles within 240 ns at every corner.
5. Subtract the off reading from the readings of A, B and both, and apply the limits of the table below.
6. Lower TEST. The counters clear, and en_a and en_b follow ENA and ENB again from the next clock edge.

The pass limits of each state are given below, with the readings of the testmode bench at tt (commit COMMIT). The 25 mV margin is the least fall that the detector must give in one 2 dB step.

| state | STEP | pass limit | DET less the off reading at tt |
|---|---|---|---|
| off | 0 | reference (offset, reported) | DET_OFF |
| A | 1 | at least 25 mV under the off reading | DET_A |
| B | 2 | at least 25 mV under the off reading | DET_B |
| both | 3 | at least 25 mV under the lower of A and B | DET_BOTH |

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

The model bench (`signoff sim signoff/pa_driver.toml model --corner tt`) runs the transistors on the extracted core at the corner, an AC sweep and a short power sweep at 5 GHz, fits the parameters, compiles the model with openvaf and simulates it. Its gain, taken from the small-signal part of its transient, agrees with the transistors' AC S21 within the figure given in section 4. `make model-curves` writes a parameter set for each corner to model/corners.inc, and records the model's sweeps of output power and frequency in doc/records/model_curves.md. The model follows the transistors within 0.06 dB of output power over the whole power sweep, and within 0.52 dB of gain from 2.5 to 7.5 GHz. Below 2 GHz and above 8 GHz it shows too much gain, and near compression its HD2 lies 17 to 21 dB under that of the transistors, so it must not be used there.

To use it, compile it with `openvaf model/pa_driver.va`, load the result with `pre_osdi` in ngspice, include model/corners.inc, and place an N-device between RFIN, RFOUT and ground with the model card of the corner.

## 7. Layout

The core measures 499.5 by 258.7 um. Half of it is drawn with klayout.db and the kit's PCells and mirrored about the vertical axis, with Riso, C2 and Cdc on the axis and each mirror's reference device beside its own common-emitter pair, so the two share temperature. It has no DRC error and matches its schematic in LVS. The project's own rule script gives 18.92 um as the largest distance from N+ active outside a well to a substrate tie (LU.b, at most 20 um) and 0.085 um as the least margin beside a wide line.

![pa_core layout](pa_core_layout.png)

## 8. Open items

OPEN
