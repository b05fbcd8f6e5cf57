* offset: differential output with no input, from a settled transient
.include circuits/tia.sp
.include benches/fixture.inc
xdut iinp iinn outp outn sel1m park1m trim0 trim1 trim2 trim3 iref vdd 0 tia
ipd pdn pdp dc 0

.param tsettle = {8 / bw_nominal * 4}
.param tstop = {tsettle + 2u}
.csparam tsettle = tsettle
.csparam tstop = tstop
.control
tran 10n $&tstop
let vd = v(outp) - v(outn)
meas tran vd_mean avg vd from=$&tsettle to=$&tstop
let offset_mv = abs(vd_mean) * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
