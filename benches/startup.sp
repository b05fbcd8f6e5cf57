* startup: supply and reference ramped over 10 us, in both orders
.include circuits/tia.sp
.include benches/source_load.inc
xdut iinp iinn outp outn sel1m park1m trim0 trim1 trim2 trim3 iref vdd 0 tia
ipd pdn pdp dc 0

* iref_first: iref rises over 0 to 2 us, vdd over 2 to 10 us
* vdd_first: vdd rises over 0 to 8 us, iref over 8 to 10 us
.param iref_first = 1
.param ramp_end = 10u
.param tstop = 30u
.param vdd_start = {iref_first ? 2u : 0}
.param vdd_end = {iref_first ? 10u : 8u}
.param iref_start = {iref_first ? 0 : 8u}
.param iref_end = {iref_first ? 2u : 10u}

* A ramp has no DC value of its own, so each ramped source also carries the
* steady one that the trim search runs on.
vdd vdd 0 dc {vdd} pwl(0 0 {vdd_start} 0 {vdd_end} {vdd})
vrefsup refsup 0 dc {vdd}
iref refsup iref dc {iref} pwl(0 0 {iref_start} 0 {iref_end} {iref})

.include benches/pins.inc
.param trim_force = -1
.include benches/trim.inc

.csparam tstop = tstop
.control
set wr_singlescale
set wr_vecnames
foreach order 1 0
  alterparam iref_first = $order
  reset
  tran 20n $&tstop 0 20n
  linearize v(outp) v(outn) v(xdut.b1) v(xdut.b2) v(xdut.c1) v(xdut.c2) v(xdut.xcore.vcm)
  wrdata startup_{$order}.txt v(outp) v(outn) v(xdut.b1) v(xdut.b2) v(xdut.c1) v(xdut.c2) v(xdut.xcore.vcm)
end
echo "ramp_end_s = 10e-6"
.endc
.end
