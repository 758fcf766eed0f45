# Crossings of the specification's ranges

Each block's shortest bench was run once at four crossings outside the signed-off corners, with `make crossings` (design/extra_runs.py, which adds the corners below to a scratch copy of the sign-off configuration under build/extra and calls `signoff sim` for each bench and crossing). Where each run was made is given with its table. From commit fe10edf the crossings run every short bench, isolation, antiphase, dcpower, enable_settling and ref_loops included, each listed with the blocks that it covers. Section 2 gives the latest run, made on the core before its redraw, and sections 3 and 4 the runs before the cells' load line and the detector's tap were changed.

## 1. Corners

The crossings are listed in the next table. The passive corner moves the cell current against the transistor corner, because low rppd raises it. Slow transistors with bcs passives therefore run cold at 1.6 V, nearest the 16.5 mA top of the current window, and fast transistors with wcs passives run hot at 1.4 V, where gain and headroom are least.

| crossing | MOS, HBT | res, cap | temperature | VCC | VDDD |
|---|---|---|---|---|---|
| ff_hot_low | ff, bcs | bcs, bcs | 85 C | 1.4 V | 1.08 V |
| ss_cold_high | ss, wcs | wcs, wcs | -40 C | 1.6 V | 1.32 V |
| ss_bcs_cold | ss, wcs | bcs, bcs | -40 C | 1.6 V | 1.32 V |
| ff_wcs_hot | ff, bcs | wcs, wcs | 85 C | 1.4 V | 1.08 V |

## 2. Every short bench at fdc5750

Every short bench ran at the four crossings with `make crossings` (two runs side by side) at commit fdc5750, which holds the 40 ohm load line, the divided detector tap and its clamp. The table gives the main figures. Each row that these benches feed is met except the three cases below it.

| block | bench | figure | ff_hot_low | ss_cold_high | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|
| unit_cell, combiner | sparam | S21 at 5 GHz (dB) | 17.51 | 16.46 | 17.37 | 16.30 |
| | | flatness, 4.5 to 5.5 GHz (dB) | 0.55 | 0.55 | 0.52 | 0.52 |
| | | S21 peak (GHz) | 4.93 | 4.467 | 4.92 | 4.467 |
| | | least mu, 0.1 to 20 GHz, all states | 1.0009 | 1.0007 | 1.0008 | 1.0008 |
| | | collector load at 5 GHz, real part (ohm) | 41.7 | 34.8 | 41.7 | 35.0 |
| combiner | isolation | least isolation (dB) | 15.04 | 11.46 | 15.04 | 11.41 |
| unit_cell, combiner | antiphase | swing share after 6.5 ns | 0.040 | 0.004 | 0.023 | 0.007 |
| bias_mirror | bias_loop | phase margin (deg) | 47.3 | 56.9 | 54.4 | 49.4 |
| bias_mirror, bias_ref | dcpower | VCC power, both on (mW) | 46.63 | 46.15 | 57.38 | 36.83 |
| | | cell current, both on (mA) | 15.32 | 13.25 | 16.46 | 12.11 |
| | | DET with both off (V) | 0.469 | 0.590 | 0.571 | 0.503 |
| bias_mirror, detector | enable_settling | settling (ns) | 93 | 122 | refused | 125 |
| bias_ref | startup | settling after the ramp (us) | 0.86 | 0.85 | 0.82 | 0.83 |
| bias_ref | ref_loops | servo phase margin (deg) | 82.6 | 85.2 | 83.7 | 84.2 |
| | | constant-gm loop gain (dB) | -7.47 | -7.31 | -7.02 | -7.75 |
| detector | detector | least slope, A and B (mV/dB) | 13.24 | 13.15 | 13.15 | 12.61 |
| | | least 2 dB step, both (mV) | 26.4 | 26.3 | 26.3 | 25.2 |
| | | DET at -12 and -2 dBm output, both (V) | 0.422, 0.094 | 0.541, 0.223 | 0.521, 0.218 | 0.459, 0.119 |
| vcas_divider | p1db | P1dB (dBm) | 10.45 | 8.99 | 10.86 | 9.20 |
| | | trough VCE at 5 dBm, CE and CB (V) | 0.442, 0.415 | 0.506, 0.576 | 0.502, 0.549 | 0.443, 0.440 |
| | | peak collector at the crossing's VCC (V) | 2.41 | 2.41 | 2.61 | 2.20 |
| supply_bypass | supply | VCC impedance, in band and peak (ohm) | 1.51, 7.12 | 1.29, 6.72 | 1.52, 7.12 | 1.29, 6.66 |

The s21_peak row misses at ss_cold_high and ff_wcs_hot, where the high cap corner puts the top of the flat gain at 4.467 GHz, as at the slow corners. At ss_bcs_cold the cells carry 16.46 mA with no RF, 0.2 % under the 16.5 mA top of their window, and under the tester's tone the enable_settling bench found cell A at 16.52 mA and refused the run. At ff_hot_low DET at -2 dBm output is 0.094 V, under 0.1 V, and the redrawn core reads lower there. All three are on the open list, and the detector's level and the current window wait for bias_ref's temperature slope to be set again with the core's next revision.

## 3. Results on the extracted core

The cells, the combiner, the mirrors, bias_ref and supply_bypass were run again after the core was drawn and the output network retuned on it, with `design/extra_runs.py crossings --bench sparam bias_loop startup supply` at commit c0662df. Every row that these benches feed is met at all four crossings.

| block | bench | figure | ff_hot_low | ss_cold_high | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|
| unit_cell, combiner | sparam | S21 at 5 GHz (dB) | 23.27 | 22.75 | 23.13 | 22.60 |
| | | flatness, 4.5 to 5.5 GHz (dB) | 0.16 | 0.17 | 0.17 | 0.14 |
| | | S21 peak (GHz) | 5.01 | 4.88 | 4.91 | 5.00 |
| | | least mu, 0.1 to 20 GHz, all states | 1.0034 | 1.0020 | 1.0027 | 1.0025 |
| | | cell current, both on (mA) | 15.28 | 13.22 | 16.42 | 12.09 |
| bias_mirror | bias_loop | phase margin (deg) | 47.3 | 56.9 | 54.4 | 49.4 |
| bias_ref | startup | settling after the ramp (us) | 0.86 | 0.85 | 0.82 | 0.83 |
| supply_bypass | supply | VCC impedance, in band and peak (ohm) | 1.53, 7.99 | 1.30, 7.17 | 1.54, 7.92 | 1.30, 7.18 |

The bias loop keeps the least margin at ff_hot_low, 2.3 degrees over the specification's 45 degrees, because the fast hot devices raise the loop's crossover. The cells carry 16.42 mA at ss_bcs_cold, 0.5 % under the 16.5 mA top of the window that the sparam bench enforces.

## 4. Detector and P1dB on the extracted core

The detector and the Vcas divider (p1db) were run at the crossings on the extracted core with `design/extra_runs.py crossings --bench detector p1db --jobs 2` at commit a50561a, with the integration method of the tone benches (doc/notes/transient-integration.md). Every row that they feed is met at all four crossings. The peak collector voltage is taken at the crossing's own VCC.

| block | bench | figure | ff_hot_low | ss_cold_high | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|
| detector | detector | least slope, A, B, both (mV/dB) | 13.21 | 14.83 | 14.03 | 13.93 |
| | | DET at -12 dBm output, both (V) | 0.417 | 0.455 | 0.485 | 0.373 |
| | | DET at -2 dBm output, both (V) | 0.155 | 0.186 | 0.227 | 0.107 |
| vcas_divider | p1db | P1dB (dBm) | 8.79 | 9.43 | 9.64 | 8.63 |
| | | trough VCE, CE and CB (V) | 0.272, 0.096 | 0.345, 0.116 | 0.326, 0.133 | 0.295, 0.085 |
| | | peak collector at the crossing's VCC (V) | 3.73 | 3.87 | 4.16 | 3.45 |

Before the core was drawn, the same benches ran on the schematic at 2fd1e8f, with the output network of that time. They gave least slopes of 13.08 to 14.47 mV/dB, DET at -2 dBm of 0.109 to 0.230 V and P1dB of 10.05 to 11.24 dBm.

## 5. Cases at the edge of the earlier circuit

Three figures sit at the edge of a budget rather than of a row. DET at -2 dBm output falls to 0.107 V at ff_wcs_hot on the extracted core, inside the 0.1 to 0.55 V range of DET but under the 0.15 V that the detector budget keeps at ss_cold, because the high rppd of the load and the hot rectifier both lower the quiescent level (0.373 V at -12 dBm). The trough VCE of both devices lies under the stack budget's floors at every crossing, as it does at the signed-off corners since the output network was centred, while P1dB keeps at least 3.6 dB over its limit. The peak collector voltage reaches 4.16 V at ss_bcs_cold. Each of the three is on the open list.
