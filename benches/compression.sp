* compression: 20 uA tone beside the blocker against a 2 uA tone alone
.include circuits/tia.sp
.include benches/fixture.inc
.include benches/tone.inc

.control
set wr_singlescale
set wr_vecnames

* small-signal reference
alterparam tone_amp = 1u
alterparam blocker_amp = 0
reset
tran $&tstep $&tstop 0 $&tmaxstep
linearize v(outp) v(outn)
wrdata tone_reference.txt v(outp) v(outn)

* full tone with the blocker
alterparam tone_amp = 10u
alterparam blocker_amp = 100u
reset
tran $&tstep $&tstop 0 $&tmaxstep
linearize v(outp) v(outn) v(xdut.b1) v(xdut.b2) v(xdut.c1) v(xdut.c2) v(iinp) v(iinn)
wrdata tone_test.txt v(outp) v(outn) v(xdut.b1) v(xdut.b2) v(xdut.c1) v(xdut.c2) v(iinp) v(iinn)
echo "tone_hz = $&ftone"
echo "window_start_s = $&tsettle"
.endc
.end
