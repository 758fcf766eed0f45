# Ringing of bias_ref's Vgs/R servo

A kicked transient of bias_ref inside the whole circuit (ref_loops at tt, commit 2e0adf9 with the bench added) showed the constant-gm loop settling without overshoot, but the Vgs/R servo (xn6 with xn7) rang at about 230 MHz, each peak at the drive node a half to a third of the one before, which is some 25 degrees of equivalent phase margin. The drive node is high impedance with only wiring on it, and the source-follower pole at vgs sat close to the loop's crossover. 0.3 pF of cap_cmim from drive to ground (xc3) makes drive the dominant pole, and the kicked servo now returns without swinging back at every corner. Start-up after a 1 us ramp stayed within 0.96 us (startup, whole run at 5d687c5).
