* Range pins through the controller's output impedance: 0.5 ns edges from
* 2 kOhm into 0.25 pF, levels that follow the supply as logic outputs do
.param range_bit = {range_mhz < 2 ? 1 : 0}
vrangebit rangebit 0 dc {range_bit}
bsel selsrc 0 v = v(rangebit) * v(vdd)
rsel selsrc sel1m 2k
csel sel1m 0 0.25p
bpark parksrc 0 v = (1 - v(rangebit)) * v(vdd)
rpark parksrc park1m 2k
cpark park1m 0 0.25p
