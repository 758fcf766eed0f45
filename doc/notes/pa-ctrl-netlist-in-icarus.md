# pa_ctrl netlist in Icarus

The first run of the logic testbenches on the routed netlist with the kit's cell models left every output unknown (8601 failed checks of 8605, flow bench, working tree that was committed as b63c5dd). The kit's flip-flop models clock their primitive through the delayed nets of $setuphold and $recrem, and Icarus drives those nets only when specify blocks are enabled. The flow script now compiles the netlist with -gspecify, and the netlist passes both testbenches with no failure and no unknown output. Icarus still prints "sorry: ifnone with an edge-sensitive path is not supported" for many cells, which drops only those timing paths. Any other Icarus build of this netlist, such as one for d_cosim, must enable specify blocks in the same way.
