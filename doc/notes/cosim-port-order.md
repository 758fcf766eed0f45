# Port order of the pa_ctrl netlist

d_cosim connects its pins to the top module's ports in the order in which they are declared. The Yosys stand-in netlist declares clk, test, rst_n, ena, enb, en_a, en_b, step and sample, not the order of the RTL (build/cosim/pa_ctrl_synth.v, working tree that was committed as 1a1c28d), so pins in the order of the RTL would have fed RST_N to test, ENA to the reset, ENB to ena and TEST to enb. circuits/pa_ctrl_cosim.v now wraps the netlist with named connections in a fixed order and is the root that Icarus compiles, so the routed netlist of the flow can replace the stand-in whatever order it writes.
