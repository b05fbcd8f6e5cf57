* range change: settling after tia_ctrl moves the switches, with the tone and blocker present
.include circuits/tia.sp
.param range_mhz = 4
.include benches/source_load.inc
.include benches/supplies.inc
.include benches/logic.inc
xdut iinp iinn outp outn sel1m park1m trim0 trim1 trim2 trim3 iref vdd 0 tia

* The function bench's tone and blocker of the 4 MHz range, where the run
* starts, from the first instant and through every change: the tone at a
* quarter of 4 MHz is at the 1 MHz range's edge, and the blocker lies out of
* band in both ranges. A neighbour's current can flow while the range changes.
.include benches/tone_signals.inc
ipd pdn pdp dc 0 sin(0 {tone_amp} {ftone} 0)
iblock pdn pdp dc 0 sin(0 {blocker_amp} {fblock} 0)

* The run starts in the 4 MHz range with the searched code in both words,
* because one search serves a run. Each trim change then moves the active
* word to its complement, so every trim bit changes.
.param trim_force = -1
.include benches/trim.inc
.param word_start = {trim_code}
.param word_new = {15 - trim_code}

* one request a segment, the first a microsecond after ready
.param segment = 12u
.param to_1m_at = {ready_expected + 1u}
.param trim_1m_at = {to_1m_at + segment}
.param to_4m_at = {to_1m_at + 2 * segment}
.param trim_4m_at = {to_1m_at + 3 * segment}
.param tstop = {to_1m_at + 4 * segment}
.param edge = 1n
vrange range_in 0 dc 0 pwl(0 0 {to_1m_at} 0 {to_1m_at + edge} 1 {to_4m_at} 1 {to_4m_at + edge} 0)
vtrim4m0 trim4m0 0 dc {bit(word_start, 0)} pwl(0 {bit(word_start, 0)} {trim_4m_at} {bit(word_start, 0)} {trim_4m_at + edge} {bit(word_new, 0)})
vtrim4m1 trim4m1 0 dc {bit(word_start, 1)} pwl(0 {bit(word_start, 1)} {trim_4m_at} {bit(word_start, 1)} {trim_4m_at + edge} {bit(word_new, 1)})
vtrim4m2 trim4m2 0 dc {bit(word_start, 2)} pwl(0 {bit(word_start, 2)} {trim_4m_at} {bit(word_start, 2)} {trim_4m_at + edge} {bit(word_new, 2)})
vtrim4m3 trim4m3 0 dc {bit(word_start, 3)} pwl(0 {bit(word_start, 3)} {trim_4m_at} {bit(word_start, 3)} {trim_4m_at + edge} {bit(word_new, 3)})
vtrim1m0 trim1m0 0 dc {bit(word_start, 0)} pwl(0 {bit(word_start, 0)} {trim_1m_at} {bit(word_start, 0)} {trim_1m_at + edge} {bit(word_new, 0)})
vtrim1m1 trim1m1 0 dc {bit(word_start, 1)} pwl(0 {bit(word_start, 1)} {trim_1m_at} {bit(word_start, 1)} {trim_1m_at + edge} {bit(word_new, 1)})
vtrim1m2 trim1m2 0 dc {bit(word_start, 2)} pwl(0 {bit(word_start, 2)} {trim_1m_at} {bit(word_start, 2)} {trim_1m_at + edge} {bit(word_new, 2)})
vtrim1m3 trim1m3 0 dc {bit(word_start, 3)} pwl(0 {bit(word_start, 3)} {trim_1m_at} {bit(word_start, 3)} {trim_1m_at + edge} {bit(word_new, 3)})

.csparam tstop = tstop
.csparam to_1m_at = to_1m_at
.csparam trim_1m_at = trim_1m_at
.csparam to_4m_at = to_4m_at
.csparam trim_4m_at = trim_4m_at
.csparam word_new = word_new
.csparam logic_delay = logic_delay
.csparam ftone = ftone
.csparam fblock = fblock
.csparam tone_amp = tone_amp
.csparam blocker_amp = blocker_amp

.control
alterparam logic_pins = 1
* plain benches' trtol, as in the function bench
set xtrtol = 7
reset
save v(outp) v(outn) v(xdut.b1) v(xdut.b2) v(xdut.c1) v(xdut.c2) v(xdut.xcore.vcm) v(sel1m) v(park1m) v(trim0) v(trim1) v(trim2) v(trim3) v(ready) v(vdd)
* The blocker's period is 71 ns, so the step stays at 4 ns, under the
* controller's output delay as well.
tran 2n $&tstop 0 4n
linearize v(outp) v(outn) v(xdut.b1) v(xdut.b2) v(xdut.c1) v(xdut.c2) v(xdut.xcore.vcm) v(sel1m) v(park1m) v(trim0) v(trim1) v(trim2) v(trim3) v(ready) v(vdd)
set wr_singlescale
set wr_vecnames
wrdata range_change.txt v(outp) v(outn) v(xdut.b1) v(xdut.b2) v(xdut.c1) v(xdut.c2) v(xdut.xcore.vcm) v(sel1m) v(park1m) v(trim0) v(trim1) v(trim2) v(trim3) v(ready) v(vdd)
echo "change_4m_to_1m_s = $&to_1m_at"
echo "change_trim_1m_s = $&trim_1m_at"
echo "change_1m_to_4m_s = $&to_4m_at"
echo "change_trim_4m_s = $&trim_4m_at"
echo "word_new = $&word_new"
echo "tone_hz = $&ftone"
echo "blocker_hz = $&fblock"
echo "tone_amp_a = $&tone_amp"
echo "blocker_amp_a = $&blocker_amp"
.endc
.end
