// ----------------------------------------------------------------------------
// pa_ctrl.sv   enable register and detector test sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pa_ctrl #(
    parameter int DWELL = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ena,
    input  logic       enb,
    input  logic       test,
    output logic       en_a,
    output logic       en_b,
    output logic [1:0] step,
    output logic       sample
);

  localparam int COUNT_BITS = $clog2(DWELL);
  localparam logic [COUNT_BITS-1:0] LAST = COUNT_BITS'(DWELL - 1);

  // The tester raises TEST with no relation to CLK, so it passes two
  // registers before it may clear or start the counters.
  logic test_meta;
  logic test_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      test_meta <= 1'b0;
      test_sync <= 1'b0;
    end else begin
      test_meta <= test;
      test_sync <= test_meta;
    end
  end

  // dwell and state counters
  // States count off, A, B, both, so bit 0 enables path A and bit 1 path B.
  // The edge that hands the enables to the sequencer loads dwell 0 of the off
  // state, because running is still low there. Counting on from the cleared
  // value would cut the first off state of every test to DWELL - 1 cycles.
  logic [COUNT_BITS-1:0] dwell, dwell_next;
  logic [1:0]            state, state_next;
  logic                  running;

  always_comb begin
    dwell_next = dwell + 1'b1;
    state_next = state;
    if (!test_sync || !running) begin
      dwell_next = '0;
      state_next = 2'd0;
    end else if (dwell == LAST) begin
      dwell_next = '0;
      state_next = state + 1'b1;
    end
  end

  // registered outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dwell   <= '0;
      state   <= 2'd0;
      running <= 1'b0;
      en_a    <= 1'b0;
      en_b    <= 1'b0;
      sample  <= 1'b0;
    end else begin
      dwell   <= dwell_next;
      state   <= state_next;
      running <= test_sync;
      en_a    <= test_sync ? state_next[0] : ena;
      en_b    <= test_sync ? state_next[1] : enb;
      sample  <= test_sync && dwell_next == LAST;
    end
  end

  assign step = state;

endmodule
