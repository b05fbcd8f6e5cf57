// Range and bandwidth-trim controller of the TIA.
// range_1m and both trim words are synchronised by two flops each. Whenever the
// wanted state (range and the selected range's trim word) differs from the
// applied one, ready drops, every series and park switch opens for one clock,
// the new sel1m, park1m and trim bits are applied, and ready rises after the
// settle count of the new range. Reset puts the pins in the parked 4 MHz state
// with trim 0 at once and holds ready low for RESET_CLOCKS, and a change before
// ready has first risen starts that count again.
`timescale 1ns / 1ps

module tia_ctrl #(
    parameter int RESET_CLOCKS = 256,
    parameter int SETTLE_1M_CLOCKS = 160,
    parameter int SETTLE_4M_CLOCKS = 40
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       range_1m,
    input  logic [3:0] bwtrim_4m,
    input  logic [3:0] bwtrim_1m,
    output logic       sel1m,
    output logic       park1m,
    output logic [3:0] trim,
    output logic       ready
);

  localparam int LONGEST = RESET_CLOCKS > SETTLE_1M_CLOCKS
                         ? (RESET_CLOCKS > SETTLE_4M_CLOCKS ? RESET_CLOCKS : SETTLE_4M_CLOCKS)
                         : (SETTLE_1M_CLOCKS > SETTLE_4M_CLOCKS ? SETTLE_1M_CLOCKS : SETTLE_4M_CLOCKS);
  localparam int COUNT_BITS = $clog2(LONGEST + 1);

  typedef enum logic [1:0] {
    WAIT_SYNC,
    BREAK,
    SETTLE,
    READY
  } state_t;

  // reset: asserted at once, released on the clock
  logic reset_meta, reset_sync_n;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta   <= 1'b0;
      reset_sync_n <= 1'b0;
    end else begin
      reset_meta   <= 1'b1;
      reset_sync_n <= reset_meta;
    end
  end

  // input synchronisers
  logic [8:0] inputs_meta, inputs_sync;
  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      inputs_meta <= '0;
      inputs_sync <= '0;
    end else begin
      inputs_meta <= {range_1m, bwtrim_1m, bwtrim_4m};
      inputs_sync <= inputs_meta;
    end
  end

  logic       want_1m;
  logic [3:0] want_trim;
  assign want_1m   = inputs_sync[8];
  assign want_trim = want_1m ? inputs_sync[7:4] : inputs_sync[3:0];

  // sequencer
  state_t                state;
  logic [COUNT_BITS-1:0] count;
  logic                  from_reset;
  logic                  applied_1m;
  logic [3:0]            applied_trim;
  logic                  changed;

  assign changed = (want_1m != applied_1m) || (want_trim != applied_trim);

  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      state        <= WAIT_SYNC;
      count        <= '0;
      from_reset   <= 1'b1;
      applied_1m   <= 1'b0;
      applied_trim <= '0;
      sel1m        <= 1'b0;
      park1m       <= 1'b1;
      trim         <= '0;
      ready        <= 1'b0;
    end else begin
      case (state)
        // two clocks for the synchronisers to fill, parked, then every switch open
        WAIT_SYNC: begin
          count <= count + 1'b1;
          if (count == COUNT_BITS'(1)) begin
            park1m <= 1'b0;
            state  <= BREAK;
          end
        end

        // every switch has been open for at least one clock: apply the new state
        BREAK: begin
          applied_1m   <= want_1m;
          applied_trim <= want_trim;
          sel1m        <= want_1m;
          park1m       <= !want_1m;
          trim         <= want_trim;
          if (from_reset)
            count <= COUNT_BITS'(RESET_CLOCKS - 1);
          else if (want_1m)
            count <= COUNT_BITS'(SETTLE_1M_CLOCKS - 1);
          else
            count <= COUNT_BITS'(SETTLE_4M_CLOCKS - 1);
          state <= SETTLE;
        end

        SETTLE: begin
          if (changed) begin
            sel1m  <= 1'b0;
            park1m <= 1'b0;
            trim   <= '0;
            state  <= BREAK;
          end else if (count == '0) begin
            ready      <= 1'b1;
            from_reset <= 1'b0;
            state      <= READY;
          end else begin
            count <= count - 1'b1;
          end
        end

        READY: begin
          if (changed) begin
            ready  <= 1'b0;
            sel1m  <= 1'b0;
            park1m <= 1'b0;
            trim   <= '0;
            state  <= BREAK;
          end
        end

        default: state <= BREAK;
      endcase
    end
  end

endmodule
