* In-band tone at a quarter of the bandwidth and blocker at 3.5 times it
* tone_amp and blocker_amp are per side, so the differential current is twice each
.param tone_amp = 10u
.param blocker_amp = 100u
.param ftone = {bw_nominal / 4}
.param fblock = {3.5 * bw_nominal}
.param tone_period = {1 / ftone}
* The read-out window starts at window_at or later, and the tone and blocker
* three tone periods before the window, so a bench may move both past a
* quiet stretch of its own.
.param window_at = 0
.param tone_start = {max(window_at - 3 * tone_period, 0)}
.param tsettle = {tone_start + 3 * tone_period}
.param tstop = {tsettle + 2 * tone_period}
.param tstep = {1 / (bw_nominal * 1000)}
.param tmaxstep = {4 * tstep}
ipd pdn pdp dc 0 sin(0 {tone_amp} {ftone} {tone_start})
iblock pdn pdp dc 0 sin(0 {blocker_amp} {fblock} {tone_start})
xdut iinp iinn outp outn sel1m park1m trim0 trim1 trim2 trim3 iref vdd 0 tia
.csparam tstop = tstop
.csparam tstep = tstep
.csparam tmaxstep = tmaxstep
.csparam tsettle = tsettle
.csparam ftone = ftone
