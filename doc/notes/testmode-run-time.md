# testmode run time

One pass of off, A, B and both lasts 1.28 us at 320 ns a state, and the tester tone must stay on from its levelling to the SAMPLE of the both state. The bench therefore ramps VCC and takes in both enables for 200 ns without RF, levels the tone from 220 to 280 ns for -3 dBm output with both paths on, raises TEST at 285 ns and stops at 1620 ns, 10 ns after the last SAMPLE, so 1.4 us of the run carry the 5 GHz tone. It saves only the six vectors that the reduction reads. The step count then depends on the integration settings, which the table below compares at tt.

| run | method, reltol, largest step, trtol | time steps | run time | det_off_v | det_a_v | det_b_v | det_both_v |
|---|---|---|---|---|---|---|---|
| scratch copy of the bench | gear, 1e-4, 5 ps, 1 | 529,563 | 27.7 min | 0.4927 | 0.3823 | 0.3824 | 0.2088 |
| testmode bench | trap, 1e-3, 10 ps, 7 | 161,040 | 6.4 min | 0.4927 | 0.3822 | 0.3823 | 0.2090 |

Both runs are testmode at tt on the working tree that was committed as d1793a7, while other simulations shared the machine's 8 cores at a load of 1 to 7. The bench's readings lie within 0.2 mV of the gear run's. Its pout_both_dbm reads -3.07 dBm against -3.00 dBm, because the reduction interpolates linearly between time steps of 10 ps, while the levelling loop sees the simulated waveform itself. The bench ran in 5.8 min at ss_hot, 6.6 to 7.4 min at ss_cold and 6.9 min at ff_cold, each with order_errors = 0. It keeps signoff's time-out of 30 minutes, four times its longest run here, because a whole sign-off run shares the cores with the other long transients.
