// ----------------------------------------------------------------------------
// pa_ctrl_reset_tb.sv   unknown outputs during and after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pa_ctrl_reset_tb;

  localparam int  DWELL  = 16;
  localparam real PERIOD = 20.0;

  logic       clk   = 1'bx;
  logic       rst_n = 1'bx;
  logic       ena   = 1'bx;
  logic       enb   = 1'bx;
  logic       test  = 1'bx;
  logic       en_a;
  logic       en_b;
  logic [1:0] step;
  logic       sample;

  logic       running = 1'b0;
  int         samples  = 0;
  int         unknowns = 0;

  pa_ctrl dut (
      .clk   (clk),
      .rst_n (rst_n),
      .ena   (ena),
      .enb   (enb),
      .test  (test),
      .en_a  (en_a),
      .en_b  (en_b),
      .step  (step),
      .sample(sample)
  );

  // --------------------------------------------------------------------------
  // Watched outputs
  // --------------------------------------------------------------------------

  // One bit for each of en_a, en_b, step and sample. The enables are left out
  // only while the design passes unknown ENA or ENB pins in normal use.
  logic [3:0] watch = 4'b0000;

  task automatic check_bit(input logic watched, input logic [1:0] value, input string name);
    if (watched) begin
      samples++;
      if ($isunknown(value)) begin
        unknowns++;
        if (unknowns <= 20) $display("UNKNOWN %t: %s = %b", $time, name, value);
      end
    end
  endtask

  // every nanosecond, half way between possible input changes
  initial begin
    #0.5;
    forever begin
      check_bit(watch[3], {1'b0, en_a}, "en_a");
      check_bit(watch[2], {1'b0, en_b}, "en_b");
      check_bit(watch[1], step, "step");
      check_bit(watch[0], {1'b0, sample}, "sample");
      #1;
    end
  end

  // --------------------------------------------------------------------------
  // Clock
  // --------------------------------------------------------------------------

  always begin
    if (running) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
    end else begin
      #1;
    end
  end

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  // Asserts reset in the low half of the clock, drives every input unknown
  // while it is held, and gives known inputs back before the release.
  task automatic reset_with_unknown_inputs(input logic test_after);
    @(negedge clk);
    #3 rst_n = 1'b0;
    #1 {ena, enb, test} = 3'bxxx;
    cycles(3);
    #2 {ena, enb, test} = {1'b1, 1'b0, test_after};
    #3 rst_n = 1'b1;
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // power-up with every input unknown and no clock
    #3 rst_n = 1'b0;
    watch = 4'b1111;
    #40;

    // the clock starts under reset, inputs still unknown
    clk     = 1'b0;
    running = 1'b1;
    cycles(5);

    // release in normal use
    #2 {ena, enb, test} = 3'b010;
    #3 rst_n = 1'b1;
    cycles(6);

    // unknown enable pins in normal use reach only the enables
    #2 {ena, enb} = 2'bxx;
    watch = 4'b0011;
    cycles(6);
    #2 {ena, enb} = 2'b11;
    @(posedge clk);
    #1 watch = 4'b1111;
    cycles(4);

    // test mode ignores unknown enable pins once the sequencer holds the enables
    #2 test = 1'b1;
    cycles(4);
    #2 {ena, enb} = 2'bxx;
    cycles(4 * DWELL + 5);
    #2 {ena, enb} = 2'b01;
    cycles(3);

    // reset with unknown inputs in every state of the sequence
    for (int state = 0; state < 4; state++) begin
      while (step !== 2'(state)) @(negedge clk);
      cycles(5);
      reset_with_unknown_inputs(1'b1);
      cycles(4);
    end

    // reset with unknown inputs in normal use, then leave test mode
    reset_with_unknown_inputs(1'b0);
    cycles(8);

    // reset released while the clock is stopped
    @(negedge clk);
    #3 rst_n = 1'b0;
    #1 {ena, enb, test} = 3'bxxx;
    #5 running = 1'b0;
    #40 {ena, enb, test} = 3'b100;
    #5 rst_n = 1'b1;
    #40 running = 1'b1;
    cycles(8);

    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  // watchdog
  initial begin
    #(PERIOD * 2000);
    $display("watchdog: the sequence did not finish");
    $fatal(1);
  end

endmodule
