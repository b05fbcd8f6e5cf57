* overload: recovery after input current pulses that drive every op-amp to its rails
* The embedded notch makes the outer loop conditionally stable: its gain is
* above one where the biquad's phase turns through 180 deg. A pulse that
* saturates OpampA lowers that gain, and a biquad with too little damping then
* holds a rail-to-rail oscillation that never ends. Two pulses, a small one
* (30 pC) and a large one (300 pC, the input is driven outside the rails), each
* followed by 15 us, so that a recovery that never comes reads 15 us, over the
* row's 10 us.
.include circuits/tia.sp
.include benches/fixture.inc
xdut iinp iinn outp outn sel1m park1m trim0 trim1 trim2 trim3 iref vdd 0 tia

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
