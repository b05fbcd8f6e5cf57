* stability: loop gain in place by double injection, every op-amp, CMFB and the outer loop
.include circuits/tia.sp
.include benches/fixture.inc
.include benches/stability.inc
.end
