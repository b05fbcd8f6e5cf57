* Common testbench fixture: supply, reference, range and trim pins, source and load
.include benches/source_load.inc

* supply and reference; iref comes from its own supply so idd is the IP's alone
vdd vdd 0 dc {vdd}
vrefsup refsup 0 dc {vdd}
iref refsup iref dc {iref}

.include benches/pins.inc

* trim code from the search
.param trim_force = -1
.include benches/trim.inc
