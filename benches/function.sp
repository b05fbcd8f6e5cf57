* function: transimpedance of the in-band tone beside the blocker
.include circuits/tia.sp
.include benches/fixture.inc
.include benches/tone.inc

.control
tran $&tstep $&tstop 0 $&tmaxstep
linearize v(outp) v(outn)
set wr_singlescale
set wr_vecnames
wrdata tone_test.txt v(outp) v(outn)
echo "tone_hz = $&ftone"
echo "window_start_s = $&tsettle"
.endc
.end
