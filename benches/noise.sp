* noise: output noise from 1 kHz to 20 MHz over the passband transimpedance
.include circuits/tia.sp
.include benches/fixture.inc
xdut iinp iinn outp outn sel1m park1m trim0 trim1 trim2 trim3 iref vdd 0 tia
ipd pdn pdp dc 0 ac 0

.control
alter @ipd[acmag] = 0.5
ac lin 1 100e3 100e3
let zpass = mag(v(outp) - v(outn))
set passplot = $curplot
noise v(outp, outn) ipd dec 40 1k 20meg
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise_density.txt onoise_spectrum
setplot noise2
let noise_na = onoise_total / {$passplot}.zpass * 1e9
echo "noise_na = $&noise_na"
.endc
.end
