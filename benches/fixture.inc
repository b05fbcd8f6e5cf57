* Common testbench fixture: supply, reference, range and trim pins, source and load
.include benches/source_load.inc

.include benches/supplies.inc

.include benches/pins.inc

* trim code from the search
.param trim_force = -1
.include benches/trim.inc
