* ac: passband transimpedance, bandwidth, stop band and notch
.include circuits/tia.sp
.include benches/fixture.inc
xdut iinp iinn outp outn sel1m park1m trim0 trim1 trim2 trim3 iref vdd 0 tia

* unit differential current: 0.5 A each way between the sides
ipd pdn pdp dc 0 ac 0

.csparam bw = bw_nominal
.control
alter @ipd[acmag] = 0.5
ac dec 200 10k 1g
let zdb = db(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata response.txt zdb
meas ac gain_dbohm find zdb at=100e3
let edge = gain_dbohm - 3.0103
meas ac f3db when zdb=edge fall=1
let bw_mhz = f3db / 1e6
let band_lo = 3.5 * bw
let band_hi = 20 * bw
meas ac stop_max max zdb from=band_lo to=band_hi
let atten_db = gain_dbohm - stop_max
let notch_lo = 2 * bw
let notch_hi = 5 * bw
meas ac notch_min min zdb from=notch_lo to=notch_hi
meas ac notch_at min_at zdb from=notch_lo to=notch_hi
let notch_depth_db = gain_dbohm - notch_min
let notch_ratio = notch_at / bw
meas ac peak_max max zdb from=10e3 to=bw
let peaking_db = peak_max - gain_dbohm
echo "gain_dbohm = $&gain_dbohm"
echo "bw_mhz = $&bw_mhz"
echo "atten_db = $&atten_db"
echo "notch_depth_db = $&notch_depth_db"
echo "notch_ratio = $&notch_ratio"
echo "peaking_db = $&peaking_db"
.endc
.end
