# Detector tap divider

## 1. Failure

The first detector tapped RFOUT through a 300 fF cap_cmim straight onto the rectifier's base, which put about 94 % of the output on it. The base-emitter junction and the tap capacitor form a clamp, so the base swings down by the whole amplitude while the emitter holds near the peak, and the reverse VEB is about twice the base amplitude less one Vbe. It reached 1.51 V at 12.6 dBm output (ff_cold, 1.6 V, 50 ohm) and 1.86 V into a 2:1 VSWR, against the npn13G2's 1.0 V minimum BVEBO, and six of eight 2:1 VSWR sweeps stopped with "timestep too small" and a self-heating NaN in this device. A stand-alone deck that drives the detector of 0ef04ab from a 5 GHz source at RFOUT gives 0.93 V at 1.0 V peak and 2.73 V at 2.0 V peak (ss_hot, 1.6 V).

## 2. Change

The tap is now a capacitive divider of 97 fF to the base and 86 fF from the base to ground, so the base takes 0.48 of RFOUT. The peak reverse VEB then stays under 0.8 V up to 2.0 V peak at RFOUT at every corner (section 3). With the base swing halved, the rectifier runs where its response is close to square law, and the slope is won back in its load and degeneration as follows.

- The degeneration falls from 6.1 to 1.7 kohm, and the emitter capacitor from 1 pF to 27 fF. A small emitter capacitor still holds the emitter at 5 GHz for the small signals that set the slope, and holds it less at the rugged drive, which lowers the reverse VEB there by about 0.1 V.
- The load rises from 14.6 to 30.3 kohm, 23.3 kohm of it rsil, and the replica's feed is rhigh, so the rectifier current and the load both rise with temperature and make up the gain that the larger Vt takes away at hot.
- The hold capacitor falls from 1.5 pF to 0.12 pF. The rsil's own capacitance adds about as much, and the hold time constant is 5 to 11 ns (ff_cold to ss_hot, stand-alone deck).
- The follower xq2 is Nx=8 for a low Vbe at ss_cold, where the load may drop only about 0.09 V, and its sink is 60 uA, so DET slews its 10 pF load at 6 V/us.
- The level shift keeps its make, with Rsh at half the load (rppd and rsil in the same mix) and a 2:1 mirror.

## 3. Figures

The detector bench's figures before and after the change are given below, with DET loaded by 10 pF and 100 kohm after it. Each 2 dB step is the fall of DET from the level named to 2 dB above it.

| figure | before, ss_cold | ss_cold | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| least slope, A, B, both (mV/dB) | 14.30, 14.41, 14.70 | 11.84, 11.83, 11.84 | 12.98, 12.98, 12.97 | 11.56, 11.56, 11.54 | 13.91, 13.91, 13.91 |
| least 2 dB step, both (mV) | 29.4 | 23.7 | 25.9 | 23.1 | 27.8 |
| DET at -12 dBm, both (V) | 0.417 | 0.464 | 0.495 | 0.501 | 0.445 |
| DET at -2 dBm, both (V) | 0.154 | 0.167 | 0.164 | 0.180 | 0.133 |
| quiescent drop on the load (V) | 0.132 | 0.085 | 0.232 | 0.195 | 0.301 |

The before column is the detector bench at 0ef04ab without the DET load, and its load drop comes from the stand-alone deck. The other columns are the detector bench at 91695de on the extracted core. The least step sits at -12 to -10 dBm at every corner, and every state stays over the 10 mV/dB row, but ss_cold and ss_hot fall short of the 25 mV that the budget aims at, and ff_cold ends at 0.133 V at -2 dBm, under the budget's 0.15 V. The drop at tt, ss_hot and ff_cold holds the level shift's current as well, which is off at ss_cold.

The peak reverse VEB (e1 above base) of the stand-alone deck at 1.6 V is given below, with the detector of 91695de driven from a 5 GHz source at RFOUT in 150 ns levels from 0.4 to 2.6 V peak and DET loaded as in the benches.

| RFOUT peak | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 1.6 V | 0.335 V | 0.293 V | 0.432 V | 0.225 V |
| 2.0 V | 0.677 V | 0.622 V | 0.765 V | 0.560 V |
| VEB of 0.8 V reached at | 2.14 V | 2.21 V | 2.04 V | 2.31 V |

Each level of the detector bench now lasts 70 ns (100 ns for the first), against 120 ns, because a level settles in five hold time constants. One run of the three states costs 4.8 to 5.2 CPU-minutes at tt, ss_hot and ff_cold (ngspice process time), against about 9.5 in the signed-off run. The same deck at ss_cold with every level held twice as long moves no reading by more than 0.5 mV (section 4).

## 4. Dwell check

The detector bench's deck at ss_cold (run.sp of the run at 91695de) was run again with plain ngspice in a scratch copy, with every level held 140 ns and the first 200 ns, and measured by measure/detector.py. The readings that move most are given below, and every other DET reading and 2 dB step moves by less.

| figure | 70 ns levels | 140 ns levels |
|---|---|---|
| DET at -2 dBm, A (V) | 0.1697 | 0.1693 |
| DET at -2 dBm, both (V) | 0.1672 | 0.1667 |
| step from -4 dBm, A (mV/dB) | 52.52 | 52.64 |
| least slope, A, B, both (mV/dB) | 11.84, 11.83, 11.84 | 11.85, 11.84, 11.85 |

The doubled run took about 10.2 CPU-minutes.

## 5. Other benches

The benches that read DET place 10 pF and 100 kohm on it. Their figures at 91695de are given below against the last run before the change.

| figure | bench, corner | before | after |
|---|---|---|---|
| DET with both paths off (det_offset_v) | dcpower, tt | 0.4926 V (0ef04ab) | 0.5418 V |
| VCC power with both paths off | dcpower, tt | 0.687 mW (0ef04ab) | 0.733 mW |
| DC power, both paths on | dcpower, tt | 45.86 mW (0ef04ab) | 45.91 mW |
| S21 at 5 GHz, both paths on | sparam, tt | 22.99 dB (06f727a) | 22.97 dB |
| transducer gain at 5 GHz, both paths on | detector, ss_cold | 22.599 dB (0ef04ab) | 22.557 dB |
| enable settling, cells 2 % and DET 3 mV | enable_settling, tt | 155 ns (06f727a) | 109 ns |
| enable settling, cells 2 % and DET 3 mV | enable_settling, ss_cold | 182 ns (06f727a) | 128 ns |

The tap therefore costs at most about 0.04 dB of S21 at 5 GHz, and DET settles faster than before because the hold time constant fell from 22 ns to about 8 ns. At the crossing of ff transistors with wcs passives, 85 C and 1.4 V (`design/extra_runs.py crossings --only ff_wcs_hot --bench detector` at 91695de), DET at -2 dBm is 0.120 V against 0.107 V before, with a least slope of 12.62 mV/dB (25.2 mV a step) in every state, so that open item is eased but not mended.
