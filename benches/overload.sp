* overload: recovery after input current pulses that drive every op-amp to its rails
* The embedded notch makes the outer loop conditionally stable: its gain is
* above one where the biquad's phase turns through 180 deg. A pulse that
* saturates OpampA lowers that gain, and a biquad with too little damping then
* holds a rail-to-rail oscillation that never ends. Two pulses, a small one
* (30 pC) and a large one (300 pC, the input is driven outside the rails), each
* followed by 15 us, so that a recovery that never comes reads 15 us, over the
* row's 10 us.
.include circuits/tia.sp
.include benches/source_load.inc
.include benches/supplies.inc
xdut iinp iinn outp outn sel1m park1m trim0 trim1 trim2 trim3 iref vdd 0 tia

* Pin state during the pulses. 0 keeps the range's own pins. 1 drops every
* control pin at reset_at, as in the break clock or in a powered macro whose
* controller does not drive it yet. 2 moves to tia_ctrl's reset state at
* reset_at (sel1m low, park1m high, trim 0), as an asynchronous reset does.
* Both start from the range's own state, because the operating point with
* every switch open leaves the idle banks floating.
.param reset_pins = 0
.param reset_at = 0.5u
.param range_bit = {range_mhz < 2 ? 1 : 0}
.param held = {reset_pins > 0 ? 0 : 1}
.param sel_late = {held * range_bit}
.param park_late = {reset_pins == 2 ? 1 : held * (1 - range_bit)}
.func trim_bit(k) {floor(trim_code / 2 ** k) - 2 * floor(trim_code / 2 ** (k + 1))}
vselbit selbit 0 dc {range_bit} pwl(0 {range_bit} {reset_at} {range_bit} {reset_at + 1n} {sel_late})
vparkbit parkbit 0 dc {1 - range_bit} pwl(0 {1 - range_bit} {reset_at} {1 - range_bit} {reset_at + 1n} {park_late})
vtrimbit0 trimbit0 0 dc {trim_bit(0)} pwl(0 {trim_bit(0)} {reset_at} {trim_bit(0)} {reset_at + 1n} {held * trim_bit(0)})
vtrimbit1 trimbit1 0 dc {trim_bit(1)} pwl(0 {trim_bit(1)} {reset_at} {trim_bit(1)} {reset_at + 1n} {held * trim_bit(1)})
vtrimbit2 trimbit2 0 dc {trim_bit(2)} pwl(0 {trim_bit(2)} {reset_at} {trim_bit(2)} {reset_at + 1n} {held * trim_bit(2)})
vtrimbit3 trimbit3 0 dc {trim_bit(3)} pwl(0 {trim_bit(3)} {reset_at} {trim_bit(3)} {reset_at + 1n} {held * trim_bit(3)})
.include benches/drivers.inc

.param trim_force = -1
.include benches/trim.inc

.param pulse_small = 100u
.param pulse_large = 1m
.param pulse_width = 300n
.param window = 15u
.param first_at = 1u
.param second_at = {first_at + pulse_width + window}
.param tstop = {second_at + pulse_width + window}
ipd pdn pdp dc 0 pwl(0 0 {first_at} 0 {first_at + 10n} {pulse_small}
+ {first_at + pulse_width} {pulse_small} {first_at + pulse_width + 10n} 0
+ {second_at} 0 {second_at + 10n} {pulse_large}
+ {second_at + pulse_width} {pulse_large} {second_at + pulse_width + 10n} 0)

.csparam tstop = tstop
.csparam first_end = {first_at + pulse_width + 10n}
.csparam second_end = {second_at + pulse_width + 10n}
.csparam second_at = second_at
.control
set wr_singlescale
set wr_vecnames
tran 10n $&tstop 0 10n
linearize v(outp) v(outn) v(xdut.b1) v(xdut.b2) v(xdut.c1) v(xdut.c2) v(xdut.xcore.vcm)
wrdata overload.txt v(outp) v(outn) v(xdut.b1) v(xdut.b2) v(xdut.c1) v(xdut.c2) v(xdut.xcore.vcm)
echo "first_end_s = $&first_end"
echo "second_at_s = $&second_at"
echo "second_end_s = $&second_end"
.endc
.end
