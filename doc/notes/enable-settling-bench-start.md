# Enable settling bench start

The first enable_settling runs stopped with "timestep too small" at the detector's follower xq2, twice (enable_settling at tt, commit 2e0adf9 with the bench added). The gain run's operating point took VCC from the time-zero value of its ramp, so the cells were off and the tone was scaled for -50 dB of gain, and the full tone then drove the detector's HBTs while the supply was still at zero. The supply and enable sources now carry a dc value for the operating point, and the tone rises over 20 ns from 300 ns, once VCC is up. The bench then settles in 124 to 188 ns at the four corners (whole run at 5d687c5).
