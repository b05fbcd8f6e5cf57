* reset_switch: tia_switch's park gates against its series gates when reset moves sel1m and park1m at once
.param range_mhz = 1
.param trim_code = 0
.include benches/supplies.inc
vvcm vcm 0 dc {0.4 * vdd}

* 1 MHz state, then tia_ctrl's reset state in one step, as an asynchronous
* reset does: sel1m falls and park1m rises together
.param reset_at = 20n
.param tstop = 60n
vselbit selbit 0 dc 1 pwl(0 1 {reset_at} 1 {reset_at + 0.1n} 0)
vparkbit parkbit 0 dc 0 pwl(0 0 {reset_at} 0 {reset_at + 0.1n} 1)
vtrimbit0 trimbit0 0 dc 0
vtrimbit1 trimbit1 0 dc 0
vtrimbit2 trimbit2 0 dc 0
vtrimbit3 trimbit3 0 dc 0
.include benches/drivers.inc

* the TIA's own passive network with every signal net held at vcm, so that
* each range switch carries its real capacitor and sel1m and park1m their
* real load
.include circuits/tia.sp
xnet vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm sel1m park1m trim0 trim1 trim2 trim3 vdd 0 tia_network

.csparam reset_at = reset_at
.csparam tstop = tstop
.control
tran 2p $&tstop 0 20p
set wr_singlescale
set wr_vecnames
wrdata reset_switch.txt v(sel1m) v(park1m) v(xnet.xcin.xcins1.selp) v(xnet.xcin.xcins1.parkp) v(xnet.xcfs1.selp) v(xnet.xcfs1.parkp) v(xnet.xc1s1.selp) v(xnet.xc1s1.parkp) v(xnet.xc3s1.selp) v(xnet.xc3s1.parkp) v(xnet.xc2s1.selp) v(xnet.xc2s1.parkp) v(vcm)

* The series NMOS is off once its gate line is under vcm, and the park NMOS
* is still off while its gate line is under vcm, since both have their
* channel at vcm. The lag is the least over one switch of each bank.
let level = v(vcm)[0]
meas tran cin_series_off when v(xnet.xcin.xcins1.selp)=level fall=1
meas tran cin_park_on when v(xnet.xcin.xcins1.parkp)=level rise=1
meas tran cf_series_off when v(xnet.xcfs1.selp)=level fall=1
meas tran cf_park_on when v(xnet.xcfs1.parkp)=level rise=1
meas tran c1_series_off when v(xnet.xc1s1.selp)=level fall=1
meas tran c1_park_on when v(xnet.xc1s1.parkp)=level rise=1
meas tran c3_series_off when v(xnet.xc3s1.selp)=level fall=1
meas tran c3_park_on when v(xnet.xc3s1.parkp)=level rise=1
meas tran c2_series_off when v(xnet.xc2s1.selp)=level fall=1
meas tran c2_park_on when v(xnet.xc2s1.parkp)=level rise=1
let lag = cin_park_on - cin_series_off
let next = cf_park_on - cf_series_off
let lag = lag * (lag le next) + next * (next lt lag)
let next = c1_park_on - c1_series_off
let lag = lag * (lag le next) + next * (next lt lag)
let next = c3_park_on - c3_series_off
let lag = lag * (lag le next) + next * (next lt lag)
let next = c2_park_on - c2_series_off
let lag = lag * (lag le next) + next * (next lt lag)
let park_lag_ns = lag * 1e9
let cin_series_ns = (cin_series_off - reset_at) * 1e9
let cf_series_ns = (cf_series_off - reset_at) * 1e9
echo "cin_series_off_ns = $&cin_series_ns"
echo "cf_series_off_ns = $&cf_series_ns"
echo "park_lag_ns = $&park_lag_ns"
.endc
.end
