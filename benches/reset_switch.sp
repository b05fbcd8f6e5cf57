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

* the two switch sizes of the TIA that load sel1m most: C_IN's 1 MHz part
* (widest series NMOS) and Cf's (widest transmission gate PMOS), each with its
* capacitor and both ends held at vcm
xcin vcm cina cinb vcm vcm sel1m park1m vdd 0 tia_switch wser=110u lser=0.25u wtgn=120u wtgp=30u ltg=0.3u wpark=4u lpark=0.5u
xcinc cina cinb cap_cmim w=67.82u l=67.82u
xcf vcm cfa cfb vcm vcm sel1m park1m vdd 0 tia_switch wser=90u lser=0.25u wtgn=80u wtgp=180u ltg=0.3u wpark=2u lpark=0.5u
xcfc cfa cfb cap_cmim w=64.5u l=64.5u

.csparam reset_at = reset_at
.csparam tstop = tstop
.control
tran 2p $&tstop 0 20p
set wr_singlescale
set wr_vecnames
wrdata reset_switch.txt v(sel1m) v(park1m) v(xcin.selp) v(xcin.parkp) v(xcf.selp) v(xcf.parkp) v(vcm)

* The series NMOS is off once its gate line is under vcm, and the park NMOS
* is still off while its gate line is under vcm, since both have their
* channel at vcm.
let level = v(vcm)[0]
meas tran cin_series_off when v(xcin.selp)=level fall=1
meas tran cin_park_on when v(xcin.parkp)=level rise=1
meas tran cf_series_off when v(xcf.selp)=level fall=1
meas tran cf_park_on when v(xcf.parkp)=level rise=1
let cin_lag = cin_park_on - cin_series_off
let cf_lag = cf_park_on - cf_series_off
let cin_first = cin_lag le cf_lag
let park_lag_ns = (cin_first * cin_lag + (1 - cin_first) * cf_lag) * 1e9
let cin_series_ns = (cin_series_off - reset_at) * 1e9
let cf_series_ns = (cf_series_off - reset_at) * 1e9
echo "cin_series_off_ns = $&cin_series_ns"
echo "cf_series_off_ns = $&cf_series_ns"
echo "park_lag_ns = $&park_lag_ns"
.endc
.end
