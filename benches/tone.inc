* In-band tone at a quarter of the bandwidth and blocker at 3.5 times it
* tone_amp and blocker_amp are per side, so the differential current is twice each
.param tone_amp = 10u
.param blocker_amp = 100u
.param ftone = {bw_nominal / 4}
.param fblock = {3.5 * bw_nominal}
.param tone_period = {1 / ftone}
.param tsettle = {3 * tone_period}
.param tstop = {tsettle + 2 * tone_period}
.param tstep = {1 / (bw_nominal * 1000)}
.param tmaxstep = {4 * tstep}
ipd pdn pdp dc 0 sin(0 {tone_amp} {ftone})
iblock pdn pdp dc 0 sin(0 {blocker_amp} {fblock})
xdut iinp iinn outp outn sel1m park1m trim0 trim1 trim2 trim3 iref vdd 0 tia
.csparam tstop = tstop
.csparam tstep = tstep
.csparam tmaxstep = tmaxstep
.csparam tsettle = tsettle
.csparam ftone = ftone
