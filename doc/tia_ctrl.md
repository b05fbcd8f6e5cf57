# Range controller (tia_ctrl)

tia_ctrl turns the host's range pin and its two trim words into the switch controls of the TIA's capacitor banks. It runs on the 20 MHz clock, takes its inputs through two-flop synchronisers, and makes every change break before make: for one clock every series and park switch is open, and only then does the new state close. ready tells the host when the filter has settled. The RTL is rtl/tia_ctrl.sv, built with IHP SG13G2 standard cells by the stock OpenROAD flow.

## Operation

In steady state the outputs follow the selected range. In the 4 MHz range sel1m is low, park1m is high and trim carries bwtrim_4m. In the 1 MHz range sel1m is high, park1m is low and trim carries bwtrim_1m. A new value of range_1m, or of the word of the selected range, is a change. The word of the other range is only stored, so the host can rewrite it at any time without disturbing the filter.

A change goes through the sequence below. The pin's edge is sampled on the next rising edge and leaves the synchroniser one clock later, so the break clock starts on the third rising edge after the pin changes. As an example, take a change from the 4 MHz to the 1 MHz range with bwtrim_4m = 5 and bwtrim_1m = 10:

| Clock | sel1m | park1m | trim | ready | What happens |
|---|---|---|---|---|---|
| before | 0 | 1 | 0101 | 1 | 4 MHz range, settled |
| break | 0 | 0 | 0000 | 0 | the sequencer sees the change: every switch opens and ready drops |
| apply | 1 | 0 | 1010 | 0 | the 1 MHz state closes |
| apply + 160 | 1 | 0 | 1010 | 1 | the settle count has run out |

A new word in the selected range runs the same sequence. sel1m and park1m have the same values before and after it, but they open in the break clock too.

If another change arrives while the count runs, the sequencer breaks again, applies the newest state and starts the count of the new range from the beginning. The bits of a word that change together can reach the synchroniser in two different clocks when the host's pins are skewed. The sequencer then applies the intermediate word for one clock and breaks again, so break before make holds for every step.

rst_n asserts at once, with or without a clock: sel1m falls, park1m rises, trim goes to 0 and ready drops. That is the parked 4 MHz state, so no idle 1 MHz part floats while the controller is held, and the macro's R1 short, which follows the inverse of sel1m, gives the 4 MHz capacitors their own damping. rst_n is released through its own two-flop synchroniser. The sequencer then waits two clocks for the input synchroniser to fill, still parked, spends one clock with every switch open, applies the state on the pins and holds ready low for RESET_CLOCKS. A change before ready has first risen starts the reset count again, so ready never rises sooner than RESET_CLOCKS after the last state was applied following a reset.

A reset that arrives in the 1 MHz range drops sel1m and raises park1m in the same instant, with no open clock between. Break before make then holds inside the macro: tia_switch makes its park gates from park1m and its own buffered series gate line, as tia_trim does, so a plate is parked only after its series switches have opened. The row reset_break_before_make (benches/reset_switch.sp) measures that margin at every corner.

## Ports and parameters

| Port | Direction | Description |
|---|---|---|
| clk | input | 20 MHz clock |
| rst_n | input | asynchronous reset, active low |
| range_1m | input | asynchronous, high selects the 1 MHz range |
| bwtrim_4m[3:0], bwtrim_1m[3:0] | input | asynchronous trim words of each range |
| sel1m | output | high connects the 1 MHz parts of every bank |
| park1m | output | high parks the idle 1 MHz parts at VCM |
| trim[3:0] | output | trim units of the selected range, high connects a unit |
| ready | output | high once the filter has settled after reset or a change |

| Parameter | Value | Time at 20 MHz |
|---|---|---|
| RESET_CLOCKS | 256 | 12.8 us |
| SETTLE_1M_CLOCKS | 160 | 8 us |
| SETTLE_4M_CLOCKS | 40 | 2 us |

RESET_CLOCKS must be at least 200 clocks and at least the start-up row's limit of the specification (10 us). Each settle count must exceed every settling time that the transistor-level range-change run records for its range.

## Verification

The testbench (rtl/tb/tia_ctrl_tb.sv) runs the RTL against a reference model of the sequence that is written from the operation above, not from the RTL. The model is advanced on the same clock edges from the inputs just before each edge and is compared with every output once a clock. Next to the model, a set of checks reads only the output stream:

- no clock in which two different sets of closed switches follow each other without a clock with every switch open, except the step into the reset state that rst_n makes at once, and never sel1m and park1m together,
- no switch moves while ready stays high,
- with ready high, the switches match the synchronised request,
- ready rises only after the settle count of the applied state, or after RESET_CLOCKS following a reset.

The stimulus starts with directed cases and goes on with 500 random events from a fixed seed: range changes both ways, word changes in each range, changes of the inactive word, changes while settling, in the break clock and in the clock after a new state is applied, a word whose bits reach the synchroniser in two clocks, a range pulse shorter than a clock, and resets in every phase of the model. Input edges land at random points of the clock and now and then 1 ps before or after a rising edge. The testbench counts the range changes each way, the word changes and inactive-word changes in each range, the changes while settling, while reset holds ready low and in the clock after an apply, the edges 1 ps from a clock edge and the resets in each phase. A case that never happens is a failure.

The reset test (rtl/tb/tia_ctrl_reset_tb.sv) starts from an unknown rst_n with no clock and with unknown and floating inputs. From the first reset edge on it samples every output each nanosecond and counts each unknown (x or z) one. It asserts and releases reset in each of the first clocks after a release, while settling, about the clock where ready rises, with the clock stopped, with the inputs unknown until two clocks after the release, and as a pulse shorter than a clock. During reset park1m must be high and every other output low.

rtl/tb/logic_bench.py compiles and runs both benches with Icarus, then checks the settle counts against doc/range_change.csv. That file holds a header line `transition,range_mhz,settle_us` and one row a transition, where range_mhz is the range after the change and settle_us the measured settling. Lines that start with # are comments. The file must hold at least one change into each range. A row whose transition starts with startup or reset is compared with the reset hold instead of a settle count. Every miss counts as one failure, and so does a missing or garbled file. The command exits non-zero when Icarus fails or a result line is missing. `signoff sim signoff/tia.toml logic --corner typical --samples 0` runs it as the bench logic, and `make logic` runs it alone.

## Layout flow

flow/run.sh takes the RTL through the stock OpenROAD-flow-scripts on ihp-sg13g2 (synthesis with read_slang, floorplan, placement, clock tree, routing) in build/flow, which is never committed. The die is 160 um square with the core from 20 to 140 um, because the stock power ring needs a core of 100 um or more. The flow repairs at the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C) library corners with a hold margin of 0.2 ns. Clock tree leaves are clustered by 8 at most, the routing tracks sit on the cells' grid (0.48 um in x, 0.42 um in y), global routing keeps 30 % of each layer in reserve, and the fill has no decap cells. The reasons for the timing exceptions are in flow/constraint.sdc.

After the flow, the routed netlist (6_final.v) runs both testbenches with the kit's cell models, and a netlist that fails them fails the bench. flow/flow_figures.py then times the final database with its extracted parasitics in OpenSTA, one corner loaded at a time, with a 5 % derate on every delay. It prints the worst setup and hold slack over both corners and the router's DRC and antenna violations. The false paths on the asynchronous inputs are only right if those inputs reach nothing but the first synchroniser flops, so flow/structure.tcl checks on the routed database that each of them reaches exactly one flop's D pin, that rst_n reaches only the two reset synchroniser flops, and that every output comes straight from a flop, through buffers alone. A violation fails the bench. Any missing report or unreadable figure stops it with a non-zero exit.

## Results

The logic figures come from `make logic` and the flow figures from `make flow` (with NUM_CORES = 2 through MAKEFLAGS), both on commit 0296a93, which resets to the parked 4 MHz state.

| Row | Figure | Limit | Result |
|---|---|---|---|
| logic_bench | failures | 0 | 0 |
| logic_reset | unknown_outputs | 0 | 0 |
| flow_setup | setup_slack_ns | 0 ns or more | 23.17 ns (slow corner) |
| flow_hold | hold_slack_ns | 0 ns or more | 0.198 ns (fast corner) |
| flow_route | route_violations | 0 | 0 |

The testbench made 33080 checks and the reset test 306649. The routed netlist passed both testbenches with no failure and no unknown output, and the structure check found no violation. park1m leaves a reset flop through an inverter, because the library has no flop with an asynchronous set other than a scan flop, and the structure check accepts an inverter after a flop as it does a buffer. The setup slack is set by the half-period budget on the outputs, not by the logic.

Three changes to a scratch copy of the RTL were each caught by the testbench: park1m reset low as before (the reset check and the model disagree from the first clock), no open clock between the parked reset state and the first applied state (the break check), and the planted fault below.

## Planted fault

tests/faults/tia_ctrl_no_break.patch removes the switch opening from the change out of the ready state, so the new switches close in the same clock as the old ones open. In a copy of commit 4afdfae with doc/range_change.csv taken from the met test case, and a configuration holding this fault alone, `signoff run --only faults` reported it caught by logic_bench with 273 failures. While the file is missing, the clean copy fails logic_bench too, so the fault cannot show as caught. On commit 0296a93 the patched RTL still gives 273 failures (`python3 rtl/tb/logic_bench.py --rtl` on a patched copy).
