* Common testbench fixture: supply, reference and range pins, then the source and load
.include benches/source_load.inc

.param sel_level = {range_mhz < 2 ? vdd : 0}
.param park_level = {range_mhz < 2 ? 0 : vdd}

* supply and reference; iref comes from its own supply so idd is the IP's alone
vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
iref refsup iref {iref}

* range pins through the controller's output impedance, 0.5 ns edges from 2 kOhm into 0.25 pF
vsel selsrc 0 {sel_level}
rsel selsrc sel1m 2k
csel sel1m 0 0.25p
vpark parksrc 0 {park_level}
rpark parksrc park1m 2k
cpark park1m 0 0.25p
