* tia_ctrl in the loop through d_cosim (Icarus), or the pins driven directly
*
* The trim search runs its ac analyses with logic_pins = 0 and the pins of
* benches/pins.inc, because event nodes carry no ac analysis. The bench then
* sets logic_pins = 1 and resets, so that the controller drives the pins for
* exactly one transient: Icarus can run only once in an ngspice process, and
* every analysis restarts the d_cosim instance.
* Needs: nodes range_in, trim4m0..3 and trim1m0..3 (0 or 1 V) from the bench,
* and supply_ramp, the time at which the bench's supply is up.
.param logic_pins = 0
.param clock_hz = 20e6
* reset released after the supply is up, between two clock edges
.param reset_release = {supply_ramp + 110n}
.param reset_clocks = 256
* Outputs leave d_cosim this long after the controller's clock edge. A time
* step longer than this delay makes d_cosim cut the step back under Icarus,
* which has already run past it (time reversal), so a bench's max step must
* not exceed it.
.param logic_delay = 20n
* ready rises a few clocks after the reset count, for the reset and input
* synchronisers and the break-before-make step
.param ready_expected = {reset_release + (reset_clocks + 8) / clock_hz}
.func bit(word, k) {floor(word / 2 ** k) - 2 * floor(word / 2 ** (k + 1))}

.if (logic_pins == 1)

* clock running throughout, reset released between two clock edges
vclockcontrol clockcontrol 0 dc 0
aclock clockcontrol clk clock
.model clock d_osc cntl_array = [-1 1] freq_array = [{clock_hz} {clock_hz}]
+ duty_cycle = 0.5 init_phase = 0 rise_delay = 0.1n fall_delay = 0.1n
vreset reset_in 0 dc 0 pwl(0 0 {reset_release} 0 {reset_release + 1n} 1)

* inputs
ainputs [reset_in range_in trim4m3 trim4m2 trim4m1 trim4m0 trim1m3 trim1m2 trim1m1 trim1m0]
+ [rst_n range_1m bwtrim_4m3 bwtrim_4m2 bwtrim_4m1 bwtrim_4m0 bwtrim_1m3 bwtrim_1m2 bwtrim_1m1 bwtrim_1m0]
+ logic_input
.model logic_input adc_bridge in_low = 0.5 in_high = 0.5 rise_delay = 0.1n fall_delay = 0.1n

* controller, one vector each way (most significant bit first)
acontroller [clk rst_n range_1m bwtrim_4m3 bwtrim_4m2 bwtrim_4m1 bwtrim_4m0
+ bwtrim_1m3 bwtrim_1m2 bwtrim_1m1 bwtrim_1m0]
+ [sel_logic park_logic trim_logic3 trim_logic2 trim_logic1 trim_logic0 ready_logic]
+ controller
.model controller d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/cosim/tia_ctrl.vvp"]
+ delay = {logic_delay}

* outputs: bridge, then the pin drivers that the direct drive uses too
aoutputs [sel_logic park_logic trim_logic3 trim_logic2 trim_logic1 trim_logic0 ready_logic]
+ [sel_bridge park_bridge trim_bridge3 trim_bridge2 trim_bridge1 trim_bridge0 ready] logic_output
.model logic_output dac_bridge out_low = 0 out_high = 1 out_undef = 0.5
+ t_rise = 0.1n t_fall = 0.1n
cready ready 0 10f

* With steady supplies the operating point is solved with the pins in the
* state that the controller will set, and the bridge takes over from the
* first time step: with every switch open, as in the break clock, the banks
* float and the operating point falls back to a slow transient one. A bench
* that ramps its supply from zero starts with every pin at 0 V anyway.
bselbit selbit 0 v = time > 0 ? v(sel_bridge) : v(range_in)
bparkbit parkbit 0 v = time > 0 ? v(park_bridge) : 1 - v(range_in)
btrimbit0 trimbit0 0 v = time > 0 ? v(trim_bridge0) : (v(range_in) > 0.5 ? v(trim1m0) : v(trim4m0))
btrimbit1 trimbit1 0 v = time > 0 ? v(trim_bridge1) : (v(range_in) > 0.5 ? v(trim1m1) : v(trim4m1))
btrimbit2 trimbit2 0 v = time > 0 ? v(trim_bridge2) : (v(range_in) > 0.5 ? v(trim1m2) : v(trim4m2))
btrimbit3 trimbit3 0 v = time > 0 ? v(trim_bridge3) : (v(range_in) > 0.5 ? v(trim1m3) : v(trim4m3))

.include benches/drivers.inc

.else

.include benches/pins.inc

.endif
