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

* KLU ran the ac, compression, offset, overload, function, start-up and
* stability decks 8 to 32 % faster than Sparse, with their figures equal to
* the last printed digit (one run of each at a slow or fast corner, tree 3b408b8).
* A plain Newton pass from zero never converges on the whole TIA, so noopiter
* goes straight to gmin stepping. KLU breaks .noise, so the noise deck sets
* sparse again.
.options method=gear reltol=1e-4 klu noopiter
