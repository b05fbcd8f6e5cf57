* overload: recovery after input current pulses that drive every op-amp to its rails
* The embedded notch makes the outer loop conditionally stable: its gain is
* above one where the biquad's phase turns through 180 deg. A pulse that
* saturates OpampA lowers that gain, and a biquad with too little damping then
* holds a rail-to-rail oscillation that never ends. Each pulse (30 pC small,
* 300 pC large, which drives the input outside the rails) is followed by a
* window longer than the row's 10 us, so that a recovery that never comes
* reads the whole window.
.include circuits/tia.sp
.include benches/source_load.inc
.include benches/supplies.inc
xdut iinp iinn outp outn sel1m park1m trim0 trim1 trim2 trim3 iref vdd 0 tia

.param pulse_small = 100u
.param pulse_large = 1m
.param pulse_width = 300n
.param window = 11u
.param pulse_1_at = 1u
.param pulse_2_at = {pulse_1_at + pulse_width + window}

* Pin states. With reset_pins = 0 the range's own pins stay, for a small and
* a large pulse. With reset_pins = 1 the pins go through the states around a
* reset, each entered from the one before: every control pin low at open_at
* (the break clock, or a powered macro whose controller does not drive it
* yet), then tia_ctrl's reset state at reset_at (sel1m low, park1m high,
* trim 0), with a large pulse in each. The run starts in the range's own
* state, because the operating point with every switch open leaves the idle
* banks floating.
.param reset_pins = 0
.param open_at = 0.5u
.param reset_at = {pulse_2_at - 0.5u}
.param pulses = 2
.param tstop = {pulse_1_at + pulses * (pulse_width + window)}
.param range_bit = {range_mhz < 2 ? 1 : 0}
.param held = {reset_pins > 0 ? 0 : 1}
.param sel_open = {held * range_bit}
.param park_open = {held * (1 - range_bit)}
.param park_reset = {held * (1 - range_bit) + 1 - held}
.param pulse_1 = {held * pulse_small + (1 - held) * pulse_large}
.func trim_bit(k) {floor(trim_code / 2 ** k) - 2 * floor(trim_code / 2 ** (k + 1))}
vselbit selbit 0 dc {range_bit} pwl(0 {range_bit} {open_at} {range_bit} {open_at + 1n} {sel_open})
vparkbit parkbit 0 dc {1 - range_bit} pwl(0 {1 - range_bit} {open_at} {1 - range_bit} {open_at + 1n} {park_open}
+ {reset_at} {park_open} {reset_at + 1n} {park_reset})
vtrimbit0 trimbit0 0 dc {trim_bit(0)} pwl(0 {trim_bit(0)} {open_at} {trim_bit(0)} {open_at + 1n} {held * trim_bit(0)})
vtrimbit1 trimbit1 0 dc {trim_bit(1)} pwl(0 {trim_bit(1)} {open_at} {trim_bit(1)} {open_at + 1n} {held * trim_bit(1)})
vtrimbit2 trimbit2 0 dc {trim_bit(2)} pwl(0 {trim_bit(2)} {open_at} {trim_bit(2)} {open_at + 1n} {held * trim_bit(2)})
vtrimbit3 trimbit3 0 dc {trim_bit(3)} pwl(0 {trim_bit(3)} {open_at} {trim_bit(3)} {open_at + 1n} {held * trim_bit(3)})
.include benches/drivers.inc

.param trim_force = -1
.include benches/trim.inc

* small then large with the range's pins, large in both states around a reset
ipd pdn pdp dc 0 pwl(0 0 {pulse_1_at} 0 {pulse_1_at + 10n} {pulse_1}
+ {pulse_1_at + pulse_width} {pulse_1} {pulse_1_at + pulse_width + 10n} 0
+ {pulse_2_at} 0 {pulse_2_at + 10n} {pulse_large}
+ {pulse_2_at + pulse_width} {pulse_large} {pulse_2_at + pulse_width + 10n} 0)

.csparam tstop = tstop
.csparam pulses = pulses
.csparam pulse_1_at = pulse_1_at
.csparam pulse_2_at = pulse_2_at
.csparam pulse_end = {pulse_width + 10n}
* each pulse's read-out window ends where the next pin change or pulse comes
.csparam pulse_1_until = {reset_pins > 0 ? reset_at : pulse_2_at}
.csparam pulse_2_until = tstop
* A looser truncation error (trtol 30 against 7) keeps a limit cycle's run to
* a few minutes. It moved the reset-state recovery at typical by 0.01 us, and
* even trtol 100 moved the recoveries at slow_hot and fast_cold by under 0.1 us.
.options trtol=30
.control
set wr_singlescale
set wr_vecnames
* steps of up to 25 ns follow a 6.5 MHz limit cycle, whose cycle is 150 ns
tran 10n $&tstop 0 25n
linearize v(outp) v(outn) v(xdut.b1) v(xdut.b2) v(xdut.c1) v(xdut.c2) v(xdut.xcore.vcm)
wrdata overload.txt v(outp) v(outn) v(xdut.b1) v(xdut.b2) v(xdut.c1) v(xdut.c2) v(xdut.xcore.vcm)
let pulse_1_end = pulse_1_at + pulse_end
let pulse_2_end = pulse_2_at + pulse_end
echo "pulses = $&pulses"
echo "pulse_1_at_s = $&pulse_1_at"
echo "pulse_1_end_s = $&pulse_1_end"
echo "pulse_1_until_s = $&pulse_1_until"
echo "pulse_2_at_s = $&pulse_2_at"
echo "pulse_2_end_s = $&pulse_2_end"
echo "pulse_2_until_s = $&pulse_2_until"
.endc
.end
