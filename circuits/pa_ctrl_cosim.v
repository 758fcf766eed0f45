// ----------------------------------------------------------------------------
// pa_ctrl_cosim.v   pa_ctrl netlist with fixed pin order for d_cosim
// ----------------------------------------------------------------------------

// d_cosim maps its pins to the top module's ports in declaration order.
// Synthesis and routing may reorder the netlist's own ports, and this shell
// holds the order that circuits/pa_driver.spice relies on. Its 1 ps
// precision sets the Icarus time step, which must stay under a third of the
// d_cosim delay.

`timescale 1ns / 1ps

module pa_ctrl_cosim (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       ena,
    input  wire       enb,
    input  wire       test,
    output wire       en_a,
    output wire       en_b,
    output wire [1:0] step,
    output wire       sample
);

  pa_ctrl core (
      .clk    (clk),
      .rst_n  (rst_n),
      .ena    (ena),
      .enb    (enb),
      .test   (test),
      .en_a   (en_a),
      .en_b   (en_b),
      .step   (step),
      .sample (sample)
  );

endmodule
