# pa_ctrl in d_cosim runs for one analysis only

A first check deck of the compiled pa_ctrl image ran an operating point before its transient (scratch deck, working tree that was committed as 1a1c28d). The transient then found 0 inputs and 0 outputs on the d_cosim instance, with "This VVP simulation has already run and can not be reused", and every output of pa_ctrl stayed low. Icarus runs its image once for each ngspice process, and the end of the first analysis finishes it. The top and testmode benches therefore run a single transient each, and testmode levels its tone with a loop in the bench during that transient instead of taking the gain from an AC analysis at the operating point, as enable_settling does.
