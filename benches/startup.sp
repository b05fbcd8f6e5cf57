* startup: supply and reference ramped over 10 us, in both orders
.include circuits/tia.sp
.include benches/source_load.inc
xdut iinp iinn outp outn sel1m park1m trim0 trim1 trim2 trim3 iref vdd 0 tia
ipd pdn pdp dc 0

* iref_first: iref rises over the first fifth of the ramp, vdd over the rest
* vdd_first: vdd rises over the first four fifths, iref over the rest
.param iref_first = 1
.param ramp_end = 10u
* a start-up that never settles reads the whole 11 us after the ramp, over the row's 10 us
.param tstop = {ramp_end + 11u}
.param ramp_split = {iref_first ? 0.2 * ramp_end : 0.8 * ramp_end}
.param vdd_start = {iref_first ? ramp_split : 0}
.param vdd_end = {iref_first ? ramp_end : ramp_split}
.param iref_start = {iref_first ? 0 : ramp_split}
.param iref_end = {iref_first ? ramp_split : ramp_end}

* A ramp has no DC value of its own, so each ramped source also carries the
* steady one that the trim search runs on.
vdd vdd 0 dc {vdd} pwl(0 0 {vdd_start} 0 {vdd_end} {vdd})
vrefsup refsup 0 dc {vdd}
iref refsup iref dc {iref} pwl(0 0 {iref_start} 0 {iref_end} {iref})

.include benches/pins.inc
.param trim_force = -1
.include benches/trim.inc

.csparam tstop = tstop
.csparam ramp_end = ramp_end
.control
set wr_singlescale
set wr_vecnames
foreach order 1 0
  alterparam iref_first = $order
  reset
  * uic: every node starts discharged, because the operating point would be
  * solved at the sources' steady values and the ramp would start from there
  tran 20n $&tstop 0 20n uic
  linearize v(outp) v(outn) v(xdut.b1) v(xdut.b2) v(xdut.c1) v(xdut.c2) v(xdut.xcore.vcm)
  wrdata startup_{$order}.txt v(outp) v(outn) v(xdut.b1) v(xdut.b2) v(xdut.c1) v(xdut.c2) v(xdut.xcore.vcm)
end
echo "ramp_end_s = $&ramp_end"
.endc
.end
