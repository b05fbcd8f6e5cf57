* offset: differential output with no input, from a settled transient
.include circuits/tia.sp
.include benches/fixture.inc
xdut iinp iinn outp outn sel1m park1m trim0 trim1 trim2 trim3 iref vdd 0 tia
ipd pdn pdp dc 0

.param tsettle = {8 / bw_nominal * 4}
.param tstop = {tsettle + 2u}
* The run starts at the operating point, so it only has to show that nothing
* moves away from it; steps of a hundredth of the settling time do that.
.param tmax = {tsettle / 100}
.csparam tsettle = tsettle
.csparam tstop = tstop
.csparam tmax = tmax
.control
tran 10n $&tstop 0 $&tmax
let vd = v(outp) - v(outn)
meas tran vd_mean avg vd from=$&tsettle to=$&tstop
let offset_mv = abs(vd_mean) * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
