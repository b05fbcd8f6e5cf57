* function: the whole IP with tia_ctrl in the loop, powered up, tone beside the blocker after ready
.include circuits/tia.sp
.include benches/source_load.inc

* Supply and reference ramp from zero with tia_ctrl in reset, its clock
* running and its pins following the supply. Each ramped source also carries
* the steady value that the trim search runs on.
.param supply_ramp = 2u
vdd vdd 0 dc {vdd} pwl(0 0 {supply_ramp} {vdd})
vrefsup refsup 0 dc {vdd}
iref refsup iref dc {iref} pwl(0 0 {supply_ramp} {iref})
.include benches/logic.inc

* The trim search is the production test and drives the pins directly
* (benches/logic.inc). The code that it finds goes into the controller as
* the selected range's word, as the host would load it. The other word is
* its complement, so that the wrong word would show on the trim pins.
.param trim_force = -1
.include benches/trim.inc
.param word_selected = {trim_code}
.param word_other = {15 - trim_code}
.param range_select = {range_mhz < 2 ? 1 : 0}
.param word_4m = {range_select ? word_other : word_selected}
.param word_1m = {range_select ? word_selected : word_other}
vrange range_in 0 dc {range_select}
vtrim4m0 trim4m0 0 dc {bit(word_4m, 0)}
vtrim4m1 trim4m1 0 dc {bit(word_4m, 1)}
vtrim4m2 trim4m2 0 dc {bit(word_4m, 2)}
vtrim4m3 trim4m3 0 dc {bit(word_4m, 3)}
vtrim1m0 trim1m0 0 dc {bit(word_1m, 0)}
vtrim1m1 trim1m1 0 dc {bit(word_1m, 1)}
vtrim1m2 trim1m2 0 dc {bit(word_1m, 2)}
vtrim1m3 trim1m3 0 dc {bit(word_1m, 3)}

.param settle_periods = 2
.param window_periods = 1
.param steps_per_bw = 500
.param max_step_ratio = 4
* the compression bench's method and step, which its convergence check sets
.options method=trap
.include benches/tone.inc

.csparam range_select = range_select
.csparam ready_expected = ready_expected

.control
* The tone and blocker start three tone periods before the expected ready,
* so the quiet reset stretch costs little and the window follows ready.
alterparam logic_pins = 1
alterparam window_at = $&ready_expected

* ngspice lowers trtol to 1 once A devices are present, which almost
* doubles the run. We keep the plain benches' 7: the controller's output
* delay is longer than any step, so d_cosim never has to cut one back.
set xtrtol = 7
reset
save v(outp) v(outn) v(ready) v(sel1m) v(park1m) v(trim0) v(trim1) v(trim2) v(trim3) v(vdd)
* uic: the circuit starts discharged, not from an operating point at the
* sources' steady values
tran $&tstep $&tstop 0 $&tmaxstep uic
linearize v(outp) v(outn) v(ready) v(sel1m) v(park1m) v(trim0) v(trim1) v(trim2) v(trim3) v(vdd)
set wr_singlescale
set wr_vecnames
wrdata tone_test.txt v(outp) v(outn) v(ready) v(sel1m) v(park1m) v(trim0) v(trim1) v(trim2) v(trim3) v(vdd)
let tone_test_a = 2 * tone_test_amp
echo "tone_hz = $&ftone"
echo "tone_test_a = $&tone_test_a"
echo "window_start_s = $&tsettle"
echo "range_1m = $&range_select"
.endc
.end
