* supply: mean supply current of the IP after settling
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
meas tran idd_mean avg i(vdd) from=$&tsettle to=$&tstop
let idd_ma = -idd_mean * 1e3
echo "idd_ma = $&idd_ma"
.endc
.end
