# testmode on the routed netlist

The first testmode run with the flow's routed netlist in d_cosim found three SAMPLE pulses where four were expected (testmode at tt, commit 9f9693d). The stand-in netlist had been synthesised from pa_ctrl before its first off state was made a full 16 cycles, and the fix holds the counters clear for one more clock after TEST is taken in. The whole pass therefore moved 20 ns later, and the last SAMPLE of the both state ended at 1611 ns, after the run's stop at 1600 ns. The run now stops at 1620 ns.
