* stability_forced: loop gains with the trim code forced to the row's trim_force
* The fast die at its top code carries the most C_IN, the slow die at its
* bottom code the least, so these are the two ends of the outer loop's lag.
.include circuits/tia.sp
.include benches/source_load.inc
.include benches/supplies.inc
.include benches/pins.inc
.include benches/trim.inc
.include benches/stability.inc
.end
