* Photodiode source and ADC load around the TIA
.param bw_nominal = {range_mhz * 1e6}

* photodiode: 10 pF per side, the signal source between the sides (ipd lines in each bench)
cpdp pdp 0 10p
cpdn pdn 0 10p
* demodulator switches, 100 Ohm each
xrdp pdp iinp 0 rppd w=2u l=0.5u
xrdn pdn iinn 0 rppd w=2u l=0.5u

* ADC sampling capacitors, 2 pF per side
xadcp outp 0 cap_cmim w=36.46u l=36.46u
xadcn outn 0 cap_cmim w=36.46u l=36.46u

.options method=gear reltol=1e-4
