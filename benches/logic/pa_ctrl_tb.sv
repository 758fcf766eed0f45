// ----------------------------------------------------------------------------
// pa_ctrl_tb.sv   self-checking testbench of pa_ctrl
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pa_ctrl_tb;

  localparam int  DWELL         = 16;
  localparam real PERIOD        = 20.0;
  localparam int  RANDOM_CYCLES = 6000;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       ena;
  logic       enb;
  logic       test;
  logic       en_a;
  logic       en_b;
  logic [1:0] step;
  logic       sample;

  int checks   = 0;
  int failures = 0;
  int seed     = 7321;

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

  always #(PERIOD / 2) clk = ~clk;

  // --------------------------------------------------------------------------
  // Reference model
  // --------------------------------------------------------------------------

  // The model counts cycles since the sequencer took the enables, and derives
  // the state and the strobe from that count alone.
  logic [1:0] model_sync;
  logic       model_testing;
  int         model_cycle;
  logic       model_en_a;
  logic       model_en_b;
  logic [1:0] model_step;
  logic       model_sample;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_sync    = 2'b00;
      model_testing = 1'b0;
      model_cycle   = 0;
      model_en_a    = 1'b0;
      model_en_b    = 1'b0;
      model_step    = 2'd0;
      model_sample  = 1'b0;
    end else begin
      if (model_sync[1]) begin
        model_cycle   = model_testing ? model_cycle + 1 : 0;
        model_testing = 1'b1;
        model_step    = 2'((model_cycle / DWELL) % 4);
        model_en_a    = model_step[0];
        model_en_b    = model_step[1];
        model_sample  = (model_cycle % DWELL) == DWELL - 1;
      end else begin
        model_testing = 1'b0;
        model_cycle   = 0;
        model_en_a    = ena;
        model_en_b    = enb;
        model_step    = 2'd0;
        model_sample  = 1'b0;
      end
      model_sync = {model_sync[0], test};
    end
  end

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL %t: %s", $time, message);
  endtask

  task automatic compare(input string where);
    checks++;
    if ({en_a, en_b, step, sample} !== {model_en_a, model_en_b, model_step, model_sample})
      fail($sformatf("%s: en_a %b en_b %b step %0d sample %b, model %b %b %0d %b", where,
                     en_a, en_b, step, sample, model_en_a, model_en_b, model_step, model_sample));
  endtask

  task automatic expect_value(input string what, input int seen, input int wanted);
    checks++;
    if (seen != wanted) fail($sformatf("%s: %0d, expected %0d", what, seen, wanted));
  endtask

  function automatic int draw(input int range);
    return $unsigned($random(seed)) % range;
  endfunction

  // every cycle, a quarter period after the rising edge
  always @(posedge clk) begin
    #(PERIOD / 4);
    compare("cycle");
  end

  // --------------------------------------------------------------------------
  // Stimulus helpers
  // --------------------------------------------------------------------------

  // Inputs change in the low half of the clock, so the model and the design
  // sample the same values at the rising edge.
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic set_enables(input logic a, input logic b);
    @(negedge clk);
    ena = a;
    enb = b;
  endtask

  task automatic set_test(input logic level);
    @(negedge clk);
    #(draw(4));
    test = level;
  endtask

  // Asserts reset a few ns after the present time, in the low half of the clock.
  task automatic assert_reset(input int length);
    #(1 + draw(4));
    rst_n = 1'b0;
    #1;
    checks++;
    if ({en_a, en_b, step, sample} !== 5'b0)
      fail($sformatf("reset asserted: en_a %b en_b %b step %0d sample %b",
                     en_a, en_b, step, sample));
    compare("reset asserted");
    cycles(length);
    #(1 + draw(4));
    rst_n = 1'b1;
  endtask

  task automatic next_cycle;
    @(posedge clk);
    #(PERIOD / 4);
  endtask

  // Times the first test state straight from the outputs. The caller leaves
  // an enable pin high, so the enables show a nonzero pattern until the
  // sequencer takes them, then both low with STEP 0 for DWELL cycles and
  // SAMPLE high in the last one.
  task automatic time_off_state(input string where);
    int waited;
    int length;
    int strobes;
    int strobe_at;

    waited = 0;
    while ({en_a, en_b} === 2'b00 && waited < 8) begin
      next_cycle();
      waited++;
    end
    while ({en_a, en_b} !== 2'b00 && waited < 16) begin
      next_cycle();
      waited++;
    end

    length    = 0;
    strobes   = 0;
    strobe_at = -1;
    while ({en_a, en_b, step} === 4'b0000 && length < 4 * DWELL) begin
      if (sample === 1'b1) begin
        strobes++;
        strobe_at = length;
      end
      length++;
      next_cycle();
    end

    expect_value($sformatf("%s, off state cycles", where), length, DWELL);
    expect_value($sformatf("%s, off state strobes", where), strobes, 1);
    expect_value($sformatf("%s, off state strobe cycle", where), strobe_at, DWELL - 1);
    expect_value($sformatf("%s, state after off", where), {en_b, en_a, step}, 4'b0101);
  endtask

  // Returns at the falling edge in the given cycle of the next visit to a state.
  task automatic reach_state(input logic [1:0] state, input int cycle);
    int guard;

    guard = 0;
    do begin
      @(negedge clk);
      guard++;
    end while (step === state && guard < 8 * DWELL);
    do begin
      @(negedge clk);
      guard++;
    end while (step !== state && guard < 8 * DWELL);
    checks++;
    if (step !== state) fail($sformatf("state %0d never reached", state));
    cycles(cycle);
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  initial begin
    logic [1:0] from;
    logic [1:0] to;

    $timeformat(-9, 0, " ns", 0);
    rst_n = 1'b0;
    ena   = 1'b0;
    enb   = 1'b0;
    test  = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(2);

    // normal use, every enable combination after every other
    for (int first = 0; first < 4; first++) begin
      for (int second = 0; second < 4; second++) begin
        from = 2'(first);
        to   = 2'(second);
        set_enables(from[0], from[1]);
        cycles(2);
        set_enables(to[0], to[1]);
        @(posedge clk);
        #(PERIOD / 4);
        expect_value($sformatf("enables %0d to %0d, one edge later", first, second),
                     {en_b, en_a}, to);
        cycles(2);
      end
    end

    // test entry from both enables high, three full passes
    set_enables(1'b1, 1'b1);
    cycles(3);
    set_test(1'b1);
    time_off_state("first entry");
    cycles(3 * 4 * DWELL);

    // enable pins toggle under test and must not reach the mirrors
    for (int count = 0; count < 40; count++) begin
      set_enables(draw(2), draw(2));
      cycles(draw(5));
    end

    // exit, then re-entry in the middle of each state
    for (int state = 0; state < 4; state++) begin
      set_enables(1'b1, 1'b0);
      reach_state(2'(state), 5);
      set_test(1'b0);
      cycles(2 + state);
      set_test(1'b1);
      time_off_state($sformatf("re-entry after exit in state %0d", state));
    end

    // exit for a single cycle, which the synchroniser still passes
    reach_state(2'd2, 3);
    #2 test = 1'b0;
    @(negedge clk);
    #2 test = 1'b1;
    time_off_state("re-entry after one cycle low");

    // reset in every state, mid-state and in the sample cycle
    set_enables(1'b1, 1'b1);
    for (int state = 0; state < 4; state++) begin
      reach_state(2'(state), 7);
      assert_reset(2);
      time_off_state($sformatf("restart after reset in cycle 7 of state %0d", state));
      reach_state(2'(state), DWELL - 1);
      checks++;
      if (sample !== 1'b1) fail($sformatf("no strobe before the reset in state %0d", state));
      assert_reset(1);
      time_off_state($sformatf("restart after reset in the sample cycle of state %0d", state));
    end

    // reset in normal use with both enables high
    set_test(1'b0);
    cycles(4);
    assert_reset(2);
    cycles(4);

    // random use with resets, from a fixed seed
    for (int count = 0; count < RANDOM_CYCLES; count++) begin
      @(negedge clk);
      #(draw(4));
      if (draw(8) == 0) ena = ~ena;
      if (draw(8) == 0) enb = ~enb;
      if (draw(60) == 0) test = ~test;
      if (draw(400) == 0) begin
        rst_n = 1'b0;
        #(draw(4) + 1);
        compare("random reset");
        cycles(draw(3));
        #1 rst_n = 1'b1;
      end
    end

    cycles(2);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // watchdog
  initial begin
    #(PERIOD * (RANDOM_CYCLES + 4000));
    $display("watchdog: the sequence did not finish");
    $fatal(1);
  end

endmodule
