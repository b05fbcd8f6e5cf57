* supply: mean supply current of the IP after settling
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
meas tran idd_mean avg i(vdd) from=$&tsettle to=$&tstop
let idd_ma = -idd_mean * 1e3
echo "idd_ma = $&idd_ma"
.endc
.end
