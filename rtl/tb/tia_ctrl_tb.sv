// Self-checking testbench of tia_ctrl against a reference model of the sequence
`timescale 1ns / 1ps

module tia_ctrl_tb;

  localparam int SEED = 1;
  localparam int RANDOM_EVENTS = 500;

  // the reset synchroniser and the input synchroniser, two flops each
  localparam int RESET_SYNC_CLOCKS = 2;
  localparam int INPUT_SYNC_CLOCKS = 2;

`include "harness.svh"

  initial begin
    rst_n     = 1'b1;
    range_1m  = 1'b0;
    bwtrim_4m = 4'd5;
    bwtrim_1m = 4'd10;
  end

  always #(PERIOD_NS / 2) clk = ~clk;

  function automatic logic [5:0] steady(input logic select_1m, input logic [3:0] word);
    return {select_1m, !select_1m, word};
  endfunction

  function automatic int settle_count(input logic select_1m);
    return select_1m ? settle_1m_clocks : settle_4m_clocks;
  endfunction

  // Reference model
  //
  // Advanced on the same edges as the DUT from the inputs just before each
  // edge, so it needs no knowledge of the RTL's state encoding.
  typedef enum {
    M_RESET,
    M_FILL,
    M_OPEN,
    M_SETTLE,
    M_READY
  } phase_t;

  phase_t     phase = M_RESET;
  int         edges_after_release = 0;
  int         fill_left = 0;
  int         wait_left = 0;
  int         applied_age = 0;
  bit         reset_hold = 1'b1;
  logic [8:0] stage1 = '0, stage2 = '0;
  logic       model_1m = 1'b0;
  logic [3:0] model_word = 4'd0;
  logic [5:0] expect_switches = '0;
  logic       expect_ready = 1'b0;

  // coverage of the sequence
  int cover_range_to_1m = 0, cover_range_to_4m = 0;
  int cover_word_4m = 0, cover_word_1m = 0;
  int cover_inactive_4m = 0, cover_inactive_1m = 0;
  int cover_change_settling = 0, cover_change_reset_hold = 0, cover_change_after_apply = 0;
  int cover_reset[5] = '{0, 0, 0, 0, 0};
  int cover_edge_before = 0, cover_edge_after = 0;

  logic [8:0] seen_before = '0;

  always @(posedge clk or negedge rst_n) begin : model
    logic [8:0] seen;
    logic       want_1m;
    logic [3:0] want_word;
    if (!rst_n) begin
      phase               <= M_RESET;
      edges_after_release <= 0;
      stage1              <= '0;
      stage2              <= '0;
      reset_hold          <= 1'b1;
      expect_switches     <= RESET_PINS;
      expect_ready        <= 1'b0;
    end else if (edges_after_release < RESET_SYNC_CLOCKS) begin
      edges_after_release <= edges_after_release + 1;
    end else begin
      seen      = stage2;
      want_1m   = seen[8];
      want_word = want_1m ? seen[7:4] : seen[3:0];
      stage1 <= {range_1m, bwtrim_1m, bwtrim_4m};
      stage2 <= stage1;
      seen_before <= seen;

      case (phase)
        M_RESET: begin
          fill_left <= INPUT_SYNC_CLOCKS - 1;
          phase     <= M_FILL;
        end

        // parked until the synchroniser is full, then one clock fully open
        M_FILL: begin
          if (fill_left == 1) begin
            expect_switches <= '0;
            phase           <= M_OPEN;
          end else begin
            fill_left <= fill_left - 1;
          end
        end

        M_OPEN: begin
          model_1m        <= want_1m;
          model_word      <= want_word;
          expect_switches <= steady(want_1m, want_word);
          wait_left       <= reset_hold ? reset_clocks : settle_count(want_1m);
          applied_age     <= 0;
          phase           <= M_SETTLE;
        end

        M_SETTLE, M_READY: begin
          if (want_1m != model_1m || want_word != model_word) begin
            if (want_1m && !model_1m) cover_range_to_1m++;
            if (!want_1m && model_1m) cover_range_to_4m++;
            if (want_1m == model_1m && want_1m) cover_word_1m++;
            if (want_1m == model_1m && !want_1m) cover_word_4m++;
            if (phase == M_SETTLE) cover_change_settling++;
            if (phase == M_SETTLE && reset_hold) cover_change_reset_hold++;
            if (phase == M_SETTLE && applied_age == 0) cover_change_after_apply++;
            expect_switches <= '0;
            expect_ready    <= 1'b0;
            phase           <= M_OPEN;
          end else if (phase == M_SETTLE) begin
            if (wait_left == 1) begin
              expect_ready <= 1'b1;
              reset_hold   <= 1'b0;
              phase        <= M_READY;
            end else begin
              wait_left   <= wait_left - 1;
              applied_age <= applied_age + 1;
            end
          end else begin
            if (model_1m && seen[3:0] != seen_before[3:0]) cover_inactive_1m++;
            if (!model_1m && seen[7:4] != seen_before[7:4]) cover_inactive_4m++;
          end
        end
      endcase
    end
  end

  always @(negedge rst_n) cover_reset[int'(phase)]++;

  // Checks
  //
  // The model is compared once a clock. The properties below it judge the
  // output stream alone, so a fault shared by model and RTL still shows.
  bit         checking = 1'b0;
  logic [5:0] switches, last_switches = '0;
  logic       last_ready = 1'b0;
  int         clocks_unchanged = 0;
  int         min_settle_1m = 1 << 30, min_settle_4m = 1 << 30, min_reset_hold = 1 << 30;
  bit         held_since_reset = 1'b0;
  logic [8:0] sampled[0:2];
  int         breaks = 0;

  assign switches = {sel1m, park1m, trim};

  always @(posedge clk) begin
    sampled[2] <= sampled[1];
    sampled[1] <= sampled[0];
    sampled[0] <= {range_1m, bwtrim_1m, bwtrim_4m};
  end

  always @(negedge clk) begin
    if (checking) begin
      checks++;
      count_unknown();

      // against the model
      if (switches !== expect_switches)
        fail($sformatf("switches %b, model %b (phase %s)", switches, expect_switches, phase.name()));
      if (ready !== expect_ready)
        fail($sformatf("ready %b, model %b (phase %s)", ready, expect_ready, phase.name()));

      // break before make
      if (sel1m === 1'b1 && park1m === 1'b1) fail("sel1m and park1m closed together");
      if (switches != '0 && last_switches != '0 && switches != last_switches)
        fail($sformatf("switches %b followed %b with no clock fully open", switches, last_switches));
      if (switches == '0 && last_switches != '0) breaks++;

      // no switch moves while ready
      if (ready && last_ready && switches != last_switches)
        fail($sformatf("switches moved from %b to %b while ready", last_switches, switches));

      // ready means the switches follow the synchronised request
      if (ready === 1'b1 && rst_n === 1'b1 &&
          switches !== steady(sampled[2][8], sampled[2][8] ? sampled[2][7:4] : sampled[2][3:0]))
        fail($sformatf("ready with switches %b for request %b", switches, sampled[2]));

      // ready only after the settle count of the applied state
      if (switches == last_switches && switches != '0) clocks_unchanged++;
      else clocks_unchanged = 1;
      if (ready && !last_ready) begin
        if (switches == '0 || sel1m == park1m) fail("ready with no valid switch state");
        else if (held_since_reset) begin
          if (clocks_unchanged - 1 < reset_clocks)
            fail($sformatf("ready %0d clocks after reset, under %0d", clocks_unchanged - 1, reset_clocks));
          if (clocks_unchanged - 1 < min_reset_hold) min_reset_hold = clocks_unchanged - 1;
        end else if (sel1m) begin
          if (clocks_unchanged - 1 < settle_1m_clocks)
            fail($sformatf("1 MHz ready after %0d clocks", clocks_unchanged - 1));
          if (clocks_unchanged - 1 < min_settle_1m) min_settle_1m = clocks_unchanged - 1;
        end else begin
          if (clocks_unchanged - 1 < settle_4m_clocks)
            fail($sformatf("4 MHz ready after %0d clocks", clocks_unchanged - 1));
          if (clocks_unchanged - 1 < min_settle_4m) min_settle_4m = clocks_unchanged - 1;
        end
        held_since_reset = 1'b0;
      end

      last_switches = switches;
      last_ready    = ready;
    end
  end

  // Reset parks the 4 MHz state at once, with no clock and no open clock
  // before it. The macro's own switches keep break before make there.
  always @(negedge rst_n) begin
    checking         = 1'b1;
    held_since_reset = 1'b1;
    last_switches    = RESET_PINS;
    #0.001;
    checks++;
    count_unknown();
    if (switches !== RESET_PINS || ready !== 1'b0)
      fail($sformatf("reset left switches %b and ready %b", switches, ready));
  end

  // Stimulus

  // Moves to a random point of the next clock, now and then 1 ps from an edge
  task automatic next_point;
    int where;
    @(posedge clk);
    where = pick(0, 9);
    if (where == 0) begin
      #0.001;
      cover_edge_after++;
    end else if (where == 1) begin
      #(PERIOD_NS - 0.001);
      cover_edge_before++;
    end else begin
      #(pick(1, 49999) * 0.001);
    end
  endtask

  task automatic wait_ready;
    int limit;
    limit = reset_clocks + settle_1m_clocks + settle_4m_clocks + 20;
    while (ready !== 1'b1 && limit > 0) begin
      @(posedge clk);
      limit--;
    end
    if (ready !== 1'b1) fail("ready never rose");
    clocks(3);
  endtask

  task automatic reset_pulse(input int low_clocks);
    next_point();
    rst_n = 1'b0;
    clocks(low_clocks);
    next_point();
    rst_n = 1'b1;
  endtask

  task automatic toggle_range;
    next_point();
    range_1m = !range_1m;
  endtask

  // Every bit of the active word flips, the low two 1 ps before an edge and
  // the high two 1 ps after it, so the synchroniser holds for one clock a word
  // that the host never meant, as skew between the pins can make it do.
  task automatic skewed_word;
    logic [3:0] target;
    target = ~(range_1m ? bwtrim_1m : bwtrim_4m);
    @(posedge clk);
    #(PERIOD_NS - 0.001);
    if (range_1m) bwtrim_1m[1:0] = target[1:0];
    else bwtrim_4m[1:0] = target[1:0];
    #0.002;
    if (range_1m) bwtrim_1m[3:2] = target[3:2];
    else bwtrim_4m[3:2] = target[3:2];
  endtask

  // a new value for the word of the selected range, or of the other one
  task automatic new_word(input bit active);
    next_point();
    if (range_1m == active) bwtrim_1m = bwtrim_1m + 4'(pick(1, 15));
    else bwtrim_4m = bwtrim_4m + 4'(pick(1, 15));
  endtask

  task automatic both_words;
    new_word(1'b0);
    clocks(20);
    new_word(1'b1);
    wait_ready();
  endtask

  task automatic reset_in_phase(input phase_t target);
    int limit;
    limit = 2 * reset_clocks;
    while (phase != target && limit > 0) begin
      @(negedge clk);
      limit--;
    end
    if (phase != target) fail($sformatf("phase %s not reached for a reset", target.name()));
    #(pick(1, 20000) * 0.001);
    rst_n = 1'b0;
    clocks(pick(1, 4));
    next_point();
    rst_n = 1'b1;
  endtask

  initial begin : stimulus
    int action;

    // first reset, 4 MHz range
    #10 rst_n = 1'b0;
    clocks(4);
    next_point();
    rst_n = 1'b1;
    wait_ready();

    // inactive word, then the active word, in each range
    both_words();
    toggle_range();
    wait_ready();
    both_words();
    toggle_range();
    wait_ready();

    // changes while settling and in the open clock
    toggle_range();
    clocks(20);
    toggle_range();
    clocks(5);
    new_word(1'b1);
    wait_ready();
    toggle_range();
    clocks(2);
    new_word(1'b1);
    clocks(1);
    toggle_range();
    wait_ready();

    // a word whose bits reach the synchroniser in two clocks
    skewed_word();
    wait_ready();

    // a range pulse shorter than a clock
    @(posedge clk);
    #10 range_1m = !range_1m;
    #20 range_1m = !range_1m;
    wait_ready();

    // a change while reset still holds ready low
    reset_pulse(3);
    clocks(60);
    toggle_range();
    wait_ready();
    reset_pulse(2);
    clocks(100);
    new_word(1'b1);
    wait_ready();

    // reset in every phase of the sequence
    reset_pulse(1);
    clocks(1);
    reset_in_phase(M_RESET);
    reset_in_phase(M_FILL);
    reset_in_phase(M_OPEN);
    wait_ready();
    toggle_range();
    reset_in_phase(M_OPEN);
    reset_in_phase(M_SETTLE);
    wait_ready();
    reset_in_phase(M_READY);
    wait_ready();

    // random sequence
    for (int event_index = 0; event_index < RANDOM_EVENTS; event_index++) begin
      action = pick(0, 99);
      if (action < 30) toggle_range();
      else if (action < 55) new_word(1'b1);
      else if (action < 75) new_word(1'b0);
      else if (action < 80) begin
        next_point();
        range_1m  = !range_1m;
        bwtrim_4m = 4'(pick(0, 15));
        bwtrim_1m = 4'(pick(0, 15));
      end else if (action < 82) skewed_word();
      else if (action < 85) reset_pulse(pick(1, 5));
      else clocks(pick(1, 200));

      action = pick(0, 9);
      if (action < 4) clocks(pick(0, 3));
      else if (action < 7) clocks(pick(0, settle_1m_clocks));
      else wait_ready();
    end
    wait_ready();

    // coverage: every scenario above must have happened
    if (cover_range_to_1m == 0) fail("no range change to 1 MHz");
    if (cover_range_to_4m == 0) fail("no range change to 4 MHz");
    if (cover_word_4m == 0) fail("no active word change in the 4 MHz range");
    if (cover_word_1m == 0) fail("no active word change in the 1 MHz range");
    if (cover_inactive_4m == 0) fail("no inactive word change while ready in the 4 MHz range");
    if (cover_inactive_1m == 0) fail("no inactive word change while ready in the 1 MHz range");
    if (cover_change_settling == 0) fail("no change while settling");
    if (cover_change_reset_hold == 0) fail("no change while reset holds ready low");
    if (cover_change_after_apply == 0) fail("no change in the clock after a new state was applied");
    if (cover_edge_before == 0 || cover_edge_after == 0) fail("no input edge 1 ps from a clock edge");
    foreach (cover_reset[index])
      if (cover_reset[index] == 0) fail($sformatf("no reset in phase %0d of the model", index));
    if (min_settle_1m == 1 << 30 || min_settle_4m == 1 << 30 || min_reset_hold == 1 << 30)
      fail("ready never rose after a change in one of the ranges or after reset");

    $display("clock_period_ns = %0.1f", PERIOD_NS);
    $display("reset_clocks = %0d", reset_clocks);
    $display("settle_1m_clocks = %0d", settle_1m_clocks);
    $display("settle_4m_clocks = %0d", settle_4m_clocks);
    $display("ready_after_reset_clocks = %0d", min_reset_hold);
    $display("ready_after_1m_clocks = %0d", min_settle_1m);
    $display("ready_after_4m_clocks = %0d", min_settle_4m);
    $display("breaks = %0d", breaks);
    $display("changes = %0d", cover_range_to_1m + cover_range_to_4m + cover_word_4m + cover_word_1m);
    finish();
  end

endmodule
