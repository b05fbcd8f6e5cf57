# tia_ctrl at 20 MHz
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# 5 % derate on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The host's range pin and trim words are asynchronous to clk and reach only
# the first flops of the two-flop synchronisers, so they are false paths. A
# word whose bits land in different clocks is harmless, because the sequencer
# breaks again on every new synchronised value.
set_false_path -from [get_ports {range_1m bwtrim_4m[*] bwtrim_1m[*]}]

# rst_n asserts at once and is released through its own two-flop
# synchroniser, whose output is timed to every other flop as usual.
set_false_path -from [get_ports rst_n]

# The switch drivers are not clocked. Bounding every control's clock-to-output
# delay to half a period keeps the switches fully open for at least half of
# the break clock.
set_output_delay -max 25.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
