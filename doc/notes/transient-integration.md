# Integration method of the tone benches

With the core extracted, the transients that carry the 5 GHz tone took most of the 45 minute CI run at 5d687c5: the detector bench about 29 minutes a corner, enable_settling 14, p1db 7.5 to 15 and antiphase 4. Every bench ran gear at reltol 1e-4. A scratch deck at tt (pa_analog, both paths on, 100 ns at -25 dBm available, then 100 ns at -14 dBm) was run with each method against a reference of gear with a 2 ps maximum step at reltol 1e-4. Gear at 10 ps and reltol 1e-4, as the benches ran, read the output tone 0.09 dB low and DET 3.5 mV high, because gear's numerical damping acts like loss at 20 points a period. The trapezoidal method at 10 ps and reltol 1e-3 read the tone 0.01 dB low and DET 0.2 mV high, and ran three times faster.

The tone benches (detector, enable_settling, antiphase) therefore run trap at reltol 1e-3. The p1db bench under trap stopped with "timestep too small" in an npn13G2 VBIC instance near the top of the sweep, where the CB devices saturate. Gear at reltol 1e-3 with a 5 ps step then ran at tt, but stopped the same way at ss_hot and 1.6 V in the whole run of .ci/run at 69a6571, so the sweep runs gear at reltol 1e-4 with a 5 ps step. On a copy of that failed run, reltol 1e-4 gave 8.727 dBm and reltol 1e-3 at 4 ps 8.654 dBm, both running to the end. The antiphase bench now kicks the cells 5 ns after its operating point rather than 300 ns after a supply ramp, and its measurement still refuses any cell current outside the window before the kick, so a reference left in its zero state cannot pass.

The table gives the tt runs before and after (commit f0654ab, one bench at a time beside other work).

| bench | before (5d687c5) | after (f0654ab) | run time before | run time after |
|---|---|---|---|---|
| detector, least slope in both | 13.93 mV/dB | 14.22 mV/dB | 29 min | 8.8 min |
| p1db (gear, reltol 1e-3, 5 ps) | 9.227 dBm | 9.163 dBm | 13 min | 4.8 min (both supplies side by side) |
| enable_settling | 154.0 ns | 154.6 ns | 14 min | 5.9 min |
| antiphase decay ratio | 0.0186 | 0.0186 | 4 min | 0.3 min |
