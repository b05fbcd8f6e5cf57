* Steady supply and reference; iref comes from its own supply so idd is the IP's alone
vdd vdd 0 dc {vdd}
vrefsup refsup 0 dc {vdd}
iref refsup iref dc {iref}
* no ramp: tia_ctrl's reset is released from the start (benches/logic.inc)
.param supply_ramp = 0
