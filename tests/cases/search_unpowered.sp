* trim search on an unpowered TIA: the search must fail, not pick a code
.include circuits/tia.sp
.include benches/source_load.inc
xdut iinp iinn outp outn sel1m park1m trim0 trim1 trim2 trim3 iref supply 0 tia

* The search raises the source named vdd to 1.20 V. Here that source feeds
* nothing, and the TIA's own supply stays at 0 V.
vdd vdd 0 dc 0
vsupply supply 0 dc 0
vrefsup refsup 0 dc 0
iref refsup iref dc 0

.include benches/pins.inc
.param trim_force = -1
.include benches/trim.inc
.end
