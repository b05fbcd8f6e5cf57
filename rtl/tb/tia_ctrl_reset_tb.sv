// Reset test of tia_ctrl: no output may be unknown from the first reset on
`timescale 1ns / 1ps

module tia_ctrl_reset_tb;

  localparam int SEED = 2;

`include "harness.svh"

  logic clock_on = 1'b0;
  bit   checking = 1'b0;

  initial bwtrim_1m = 4'bzzzz;

  always #(PERIOD_NS / 2) if (clock_on) clk = ~clk;

  // Every output is sampled each nanosecond, so a glitch to x of a
  // nanosecond or more is counted as well as a stuck one. The reset value is
  // judged once rst_n has been low for a picosecond, to avoid a race with the
  // DUT's own update.
  wire #0.001 rst_n_delayed = rst_n;

  always #1 begin
    if (checking) begin
      checks++;
      count_unknown();
      if (rst_n === 1'b0 && rst_n_delayed === 1'b0 && {sel1m, park1m, trim, ready} !== {RESET_PINS, 1'b0})
        fail($sformatf("in reset: sel1m %b park1m %b trim %b ready %b", sel1m, park1m, trim, ready));
    end
  end

  task automatic known_inputs;
    range_1m  = 1'(pick(0, 1));
    bwtrim_4m = 4'(pick(0, 15));
    bwtrim_1m = 4'(pick(0, 15));
  endtask

  task automatic unknown_inputs;
    range_1m  = 1'bx;
    bwtrim_4m = 4'bx1z0;
    bwtrim_1m = 4'bzzzz;
  endtask

  // releases 1 ps before an edge, 1 ps after one, or in between
  task automatic release_reset(input int where);
    @(posedge clk);
    if (where == 0) #0.001;
    else if (where == 1) #(PERIOD_NS - 0.001);
    else #(pick(1, 49999) * 0.001);
    rst_n = 1'b1;
  endtask

  task automatic assert_reset;
    @(posedge clk);
    #(pick(1, 49999) * 0.001);
    rst_n = 1'b0;
  endtask

  task automatic expect_ready;
    clocks(reset_clocks + 10);
    #1;
    if (ready !== 1'b1) fail("ready did not rise after reset");
  endtask

  initial begin : stimulus
    // power-up: reset from an unknown level with no clock and unknown inputs
    #2 rst_n = 1'b0;
    #1 checking = 1'b1;
    #100 clock_on = 1'b1;
    clocks(20);
    known_inputs();
    clocks(5);
    release_reset(2);
    expect_ready();

    // a reset in each clock after the release, into the ready state
    for (int delay = 0; delay < 8; delay++) begin
      assert_reset();
      clocks(pick(1, 3));
      release_reset(delay % 3);
      clocks(delay);
      #(pick(1, 49999) * 0.001);
      rst_n = 1'b0;
      clocks(2);
      release_reset(2);
      expect_ready();
    end

    // then while settling and about the clock where ready rises
    for (int index = 0; index < 5; index++) begin
      assert_reset();
      clocks(2);
      release_reset(index % 3);
      clocks(index < 2 ? 20 + 80 * index : reset_clocks + index);
      assert_reset();
      clocks(1);
      release_reset(2);
      expect_ready();
    end

    // the host's pins unknown until after the release
    assert_reset();
    unknown_inputs();
    clocks(3);
    release_reset(2);
    clocks(2);
    #10 known_inputs();
    expect_ready();

    // reset in the open clock and while settling after a range change
    range_1m = !range_1m;
    clocks(3);
    #10 rst_n = 1'b0;
    clocks(2);
    release_reset(2);
    expect_ready();
    bwtrim_4m = bwtrim_4m + 4'd1;
    bwtrim_1m = bwtrim_1m + 4'd1;
    clocks(10);
    assert_reset();
    clocks(2);
    release_reset(2);
    expect_ready();

    // reset with the clock stopped, and a pulse shorter than a clock
    @(negedge clk);
    clock_on = 1'b0;
    #100 rst_n = 1'b0;
    unknown_inputs();
    #100 known_inputs();
    #100 clock_on = 1'b1;
    clocks(2);
    release_reset(2);
    expect_ready();
    @(posedge clk);
    #20 rst_n = 1'b0;
    #2 rst_n = 1'b1;
    expect_ready();

    checking = 1'b0;
    finish();
  end

endmodule
