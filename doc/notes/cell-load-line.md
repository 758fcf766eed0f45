# Cell load line near 40 ohm

## 1. Design

Each cell now sees 36 to 43 ohm at 5 GHz and 13 to 18 ohm at 10 GHz in even mode, both made at the collector. A cap_cmim shunt from each cell-side port to gnd is drawn in the core beside its out bar, and an Lcell inductor model beside the core resonates that shunt at 5 GHz through its own 10 pF block to gnd. The collector node is then a parallel resonator that is transparent at 5 GHz and a low impedance at 10 GHz, where the branch trap is open. Each combiner branch with the common shunt forms an L-match from the branch's share of the output (104.5 ohm, 50 ohm through Cdc shared by two) down to 50 ohm, and the loss of the Q 10 resonator with the cell's own output conductance brings the collector to about 40 ohm. In odd mode the shunt and Lcell cancel at 5 GHz, so C2 keeps its form CB + Cresonator. design/combiner.py computes every value from these equations, and the values at k = 0.55 are listed below.

| Cp (total) | Lcell | Q | branch L | L3 | C3 | common shunt | Lfeed | C1 | C2 |
|---|---|---|---|---|---|---|---|---|---|
| 1.28 pF | 0.893 nH | 1.044 | 1.661 nH | 1.246 nH | 0.203 pF | 0.636 pF | 3.0 nH | 0.845 pF | 1.299 pF |

The drawn shunt is 1.164 pF, because the cell and its wiring put 116 fF on each port. The coupling rule now lands on k = 0.55, the largest grid point that keeps the isolation bench at 11 dB or more at its worst corner (11.47 dB at ss_hot and ss_cold, design/coupling_sweep.csv, swept again after the Vcas change). The sparam bench prints the even-mode collector impedance (z_coll_5g_re_ohm, z_coll_5g_im_ohm, z_coll_10g_mag_ohm) from equal AC currents injected at both collectors, so the figure includes each cell's own output admittance.

## 2. Failures met on the way

A collector shunt alone, as in the first hand sketch (1 pF at each collector, a 1.8 nH branch and a capacitive common node), makes the match a low-pass pi. The cells drive it as current sources, so the output power follows the real part of the collector load, which rises below the band. A scratch copy of the sparam run on the extracted core at 0ef04ab, with the combiner values changed in the deck, peaked at 1.91 GHz with 20.4 dB against 16.2 dB at 5 GHz and 1.5 dB of flatness (tt). A search over that topology with a nodal model found no sizing under about 115 ohm that keeps the gain peak in the band with 0.8 dB of flatness, so the collector resonator and a fourth inductor model were added.

Returning Lcell to VCC moved the collector impedance at tt to 33 + j9 ohm and the gain peak to 6.3 GHz in the same scratch runs, because the tank current of both cells flows through the supply bypass. Each Lcell therefore has its own block to gnd, which also keeps the coil currents equal to the cell currents that the benches read.

A first sizing with a 1.6 pF shunt and a 1.5 nH Lfeed (not committed) passed at tt but gave 1.45 dB of flatness at ff_cold (sparam on the extracted core), because the cap corners move the resonators by about 5 % and the upper hump of the response entered the band. A 1.28 pF shunt with a 3.0 nH Lfeed keeps the peak in the band at every corner.

At f1fc9f0 the CE trough at 5 dBm output was 0.287 V at ss_cold (p1db on the extracted core), under its 0.30 V floor. The lower load line leaves the CB device well clear of its floor, so the top resistor of the Vcas divider was halved to 90 ohm, which moves Vcas about 30 mV toward VCC.

## 3. Figures before and after

Before the change each cell saw 143 + j8 ohm at 5 GHz and 99 ohm at 10 GHz, from the same current injection in a scratch copy of the sparam run on the extracted core at 0ef04ab (tt). The other figures before are those of the whole run at 06f727a, and the figures after come from the benches on the extracted core at 8360163. The sparam and isolation figures are listed below.

| corner | S21 before (dB) | S21 after (dB) | flatness after (dB) | peak after (GHz) | Z at 5 GHz after (ohm) | Z at 10 GHz after (ohm) | isolation before (dB) | isolation after (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 22.99 | 17.12 | 0.43 | 4.72 | 39.6 - j3.8 | 15.2 | 11.78 | 13.09 |
| ss_cold | 22.60 | 16.45 | 0.56 | 4.50 | 36.0 - j7.0 | 13.5 | 10.72 | 11.48 |
| ss_hot | 21.67 | 15.54 | 0.59 | 4.50 | 35.9 - j7.0 | 13.5 | 10.70 | 11.47 |
| ff_cold | 24.30 | 18.61 | 0.67 | 4.99 | 42.8 + j2.0 | 17.5 | 11.09 | 14.90 |

mu stays at 1.0020 or more in all four enable states. At both slow corners the gain peak lies on the lower band edge, so the s21_peak row holds there without margin.

The power sweep figures are listed below. The troughs and HD2 at 5 dBm are taken at the nominal supply, the peak collector voltage at 1.6 V, and the current rise is that of the mean collector current at -3 dBm available against the first level.

| corner | P1dB before (dBm) | P1dB after (dBm) | gain (dB) | CE trough at 5 dBm (V) | CB trough at 5 dBm (V) | HD2 at the collector, top and 5 dBm (dBc) | current rise (%) | peak collector at 1.6 V before (V) | after (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9.24 | 10.02 | 17.02 | 0.477 | 0.485 | -26.8, -32.0 | 31.4 | 4.02 | 2.56 |
| ss_cold | 9.04 | 7.83 | 16.35 | 0.315 | 0.562 | -33.9, -32.7 | 29.0 | 3.86 | 2.43 |
| ss_hot | 8.18 | 8.20 | 15.44 | 0.392 | 0.481 | -29.0, -34.0 | 18.5 | 3.66 | 2.38 |
| ff_cold | 9.84 | 10.76 | 18.53 | 0.550 | 0.501 | -20.7, -33.9 | 44.2 | 4.36 | 2.77 |

The antiphase decay ratio is 0.019 at tt and 0.020 at ss_hot, and the model bench at tt agrees with the transistors within 0.063 dB of gain (fitted output P1dB 9.96 dBm).

## 4. Power sweep cost

The sweep holds its four levels up to -14 dBm available for 6 ns each and its seven levels from -11 to -3 dBm for 30 ns each, 234 ns in all against 420 ns before. The eight runs of the four corners at both supplies took 26 minutes together at 8360163 (133 to 259 s a run, two side by side on a shared machine), against 63 CPU-minutes before. `make p1db-long` at ss_cold, with the seven upper levels held for 100 ns, gives 7.8302 dBm against 7.8301 dBm from the bench (both at 8360163), so the short low levels cost no accuracy.
