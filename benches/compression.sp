* compression: 20 uA tone beside the blocker against a 2 uA tone alone
.include circuits/tia.sp
.include benches/fixture.inc

* Periods, step and method from the convergence check (make convergence, the
* record Compression convergence), to the 0.01 dB that the row needs. The
* trapezoidal rule keeps the tone's amplitude at twice gear's step.
.param settle_periods = 1
.param window_periods = 1
.param steps_per_bw = 500
.param max_step_ratio = 4
.options method=trap
.include benches/tone.inc

.control
set wr_singlescale
set wr_vecnames

* amplitudes kept as variables, because each reset re-reads the parameters
set test_amp = "$&tone_test_amp"
set reference_amp = "$&tone_reference_amp"
set blocker_test = "$&blocker_test_amp"

* small-signal reference
alterparam tone_amp = $reference_amp
alterparam blocker_amp = 0
reset
tran $&tstep $&tstop 0 $&tmaxstep
linearize v(outp) v(outn)
wrdata tone_reference.txt v(outp) v(outn)

* full tone with the blocker
alterparam tone_amp = $test_amp
alterparam blocker_amp = $blocker_test
reset
tran $&tstep $&tstop 0 $&tmaxstep
linearize v(outp) v(outn) v(xdut.b1) v(xdut.b2) v(xdut.c1) v(xdut.c2) v(iinp) v(iinn)
wrdata tone_test.txt v(outp) v(outn) v(xdut.b1) v(xdut.b2) v(xdut.c1) v(xdut.c2) v(iinp) v(iinn)
let tone_reference_a = 2 * $reference_amp
let tone_test_a = 2 * $test_amp
echo "tone_hz = $&ftone"
echo "window_start_s = $&tsettle"
echo "tone_reference_a = $&tone_reference_a"
echo "tone_test_a = $&tone_test_a"
.endc
.end
