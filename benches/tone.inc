* Tone and blocker sources with the read-out window's timing
.include benches/tone_signals.inc
* The read-out window starts at window_at or later, and the tone and blocker
* settle_periods before the window, so a bench may move both past a quiet
* stretch of its own. The deck sets settle_periods, window_periods, and the
* print step (1 / (bw steps_per_bw)) with the largest step max_step_ratio
* times it.
.param window_at = 0
.param tone_start = {max(window_at - settle_periods * tone_period, 0)}
.param tsettle = {tone_start + settle_periods * tone_period}
.param tstop = {tsettle + window_periods * tone_period}
.param tstep = {1 / (bw_nominal * steps_per_bw)}
.param tmaxstep = {max_step_ratio * tstep}
ipd pdn pdp dc 0 sin(0 {tone_amp} {ftone} {tone_start})
iblock pdn pdp dc 0 sin(0 {blocker_amp} {fblock} {tone_start})
xdut iinp iinn outp outn sel1m park1m trim0 trim1 trim2 trim3 iref vdd 0 tia
.csparam tstop = tstop
.csparam tstep = tstep
.csparam tmaxstep = tmaxstep
.csparam tsettle = tsettle
.csparam ftone = ftone
.csparam tone_test_amp = tone_amp
.csparam tone_reference_amp = tone_reference_amp
.csparam blocker_test_amp = blocker_amp
