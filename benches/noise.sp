* noise: output noise from 1 kHz to 20 MHz over the passband transimpedance
.include circuits/tia.sp
.include benches/fixture.inc
xdut iinp iinn outp outn sel1m park1m iref vdd 0 tia
ipd pdn pdp dc 0 ac 0.5

.control
ac lin 1 100e3 100e3
let zpass = mag(v(outp) - v(outn))
noise v(outp, outn) ipd dec 40 1k 20meg
setplot noise2
let noise_na = onoise_total / ac1.zpass * 1e9
echo "noise_na = $&noise_na"
.endc
.end
