# Time step with XSPICE devices

The first top run through pa_driver took 5.6 minutes against 2.1 minutes for the same tone through pa_analog, and wrote 3506 points over its last 10 ns instead of 2051 (top at tt, working tree that was committed as 1a1c28d). ngspice cuts trtol from 7 to 1 as soon as a circuit holds an XSPICE device, and that tightens the truncation error check on every node of the RF circuit, not only at the bridges. The bridges and d_cosim place a breakpoint at each of their own edges, so the top and testmode benches set xtrtol to 7, ngspice's default. The top bench then runs in 2.6 to 2.9 minutes and gives 22.922 dB, the same gain as the run through pa_analog (top at tt, working tree that was committed as 1a1c28d).
